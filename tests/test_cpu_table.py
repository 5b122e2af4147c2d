import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from cpu_table import TableError, read_time, run_spans, table  # noqa: E402

TIME = """\tCommand being timed: "signoff run signoff/x.toml"
\tUser time (seconds): 100.00
\tSystem time (seconds): 20.00
\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03
"""


def run_folder(root, relative, span):
    folder = root / relative
    folder.mkdir(parents=True)
    for name, offset in (("run.sp", 0.0), ("run.log.cmd", 0.0), ("run.log", span)):
        (folder / name).write_text("x")
        os.utime(folder / name, (1000.0 + offset, 1000.0 + offset))


@pytest.mark.parametrize("first, second", [(30.0, 90.0), (90.0, 30.0)])
def test_spans_add_up_per_bench(tmp_path, first, second):
    run_folder(tmp_path / "x", "spec/linearity/typical", first)
    run_folder(tmp_path / "x", "spec/linearity/slow", second)
    run_folder(tmp_path / "x", "spec/mode/typical_code_0.0", 12.0)
    run_folder(tmp_path / "x", "faults/stuck/run/spec/linearity/slow", 45.0)
    (tmp_path / "x" / "drc").mkdir()
    command = tmp_path / "x" / "spec" / "model" / "typical" / "blocks"
    command.mkdir(parents=True)
    for name, offset in (("blocks.sp", 0.0), ("blocks.log", 20.0)):
        (command / name).write_text("x")
        os.utime(command / name, (1000.0 + offset, 1000.0 + offset))
    spans = run_spans(tmp_path / "x")
    assert spans[("bench", "model")] == (1, pytest.approx(20.0))
    assert spans[("bench", "linearity")] == (2, pytest.approx(120.0))
    assert spans[("bench", "mode")] == (1, pytest.approx(12.0))
    assert spans[("fault", "stuck")] == (1, pytest.approx(45.0))


def test_time_record_gives_user_plus_system_and_wall(tmp_path):
    (tmp_path / "x.time").write_text(TIME)
    assert read_time(tmp_path / "x.time") == (pytest.approx(120.0), pytest.approx(3723.0))


def test_table_rows(tmp_path):
    run_folder(tmp_path / "signoff" / "x", "spec/mode/typical", 60.0)
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "x.time").write_text(TIME)
    lines = table(tmp_path / "signoff", tmp_path / "logs")
    assert "| x | mode | 1 | 1.0 |" in lines
    assert "| x | whole configuration, measured | | 2.0 (62.0 wall) |" in lines


@pytest.mark.parametrize("text", ["", TIME.replace("System", "Sys"), TIME.replace("100.00", "1x0")])
def test_garbled_time_record_fails(tmp_path, text):
    (tmp_path / "x.time").write_text(text)
    with pytest.raises((TableError, ValueError)):
        read_time(tmp_path / "x.time")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(TableError):
        run_spans(tmp_path / "absent")
    with pytest.raises(TableError):
        table(tmp_path, tmp_path)
    (tmp_path / "x.time").write_text(TIME)
    with pytest.raises(TableError):
        table(tmp_path / "absent", tmp_path)
