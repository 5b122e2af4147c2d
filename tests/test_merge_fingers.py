import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from merge_fingers import NetlistError, main, merge  # noqa: E402

HEAD = [
    "* NGSPICE file created from cell.ext - technology: sky130A\n",
    "\n",
    ".subckt cell a b\n",
    "+ g vss\n",
]
TAIL = ["C0 a b 0.3f\n", ".ends\n"]


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def params(words):
    return {name: float(value) for name, _, value in (word.partition("=") for word in words[6:])}


def test_three_fingers_become_one_device():
    lines = HEAD + [
        "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5\n",
        "X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5\n",
        "X2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=10\n",
        "X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.5\n",
    ] + TAIL
    merged = merge(lines)
    assert merged[:4] == HEAD and merged[-2:] == TAIL
    found = devices(merged)
    assert [words[0] for words in found] == ["X0", "X2"]
    assert found[0][1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    values = params(found[0])
    # X1 is turned round, so its as joins a's side and its ad joins b's
    assert values == pytest.approx({"ad": 1.74, "pd": 13.16, "as": 2.175, "ps": 16.45,
                                    "w": 9.0, "l": 0.5, "nf": 3.0})


def test_fingers_of_other_width_gate_or_bulk_stay_apart():
    lines = HEAD + [
        "X0 a g b vss sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2.5 l=2.5\n",
        "X1 a g b vss sky130_fd_pr__pfet_01v8_lvt ad=2 pd=5 as=2 ps=5 w=5 l=2.5\n",
        "X2 a h b vss sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2.5 l=2.5\n",
        "X3 a g b vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2.5 l=2.5\n",
        "X4 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2.5 l=2.5\n",
    ] + TAIL
    assert merge(lines) == lines


def test_tied_dummies_keep_their_sums():
    lines = HEAD + [
        "X0 vss vss vss vbn sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=22.04 ps=177.52 w=1.5 l=3\n",
        "X1 vss vss vss vbn sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.87 ps=7.16 w=1.5 l=3\n",
    ] + TAIL
    values = params(devices(merge(lines))[0])
    assert values == pytest.approx({"ad": 0.87, "pd": 7.16, "as": 22.91, "ps": 184.68,
                                    "w": 3.0, "l": 3.0, "nf": 2.0})


@pytest.mark.parametrize("line", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5 M=4\n",
    "X0 a g b sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.4.35 ps=3.29 w=3 l=0.5\n",
])
def test_garbled_device_fails(line):
    with pytest.raises(NetlistError):
        merge(HEAD + [line] + TAIL)


def test_device_on_two_lines_fails():
    lines = HEAD + [
        "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29\n",
        "+ as=0.435 ps=3.29 w=3 l=0.5\n",
    ] + TAIL
    with pytest.raises(NetlistError):
        merge(lines)


def test_command_rewrites_in_place_and_refuses_a_merged_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("".join(HEAD + [
        "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5\n",
        "X1 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5\n",
    ] + TAIL))
    main([str(netlist)])
    assert "w=6 l=0.5 nf=2" in netlist.read_text()
    with pytest.raises(SystemExit) as failure:
        main([str(netlist)])
    assert "already merged" in str(failure.value)
    with pytest.raises(FileNotFoundError):
        main([str(tmp_path / "missing.spice")])


def test_check_passes_single_fingers_and_writes_nothing(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    text = "".join(HEAD + [
        "X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5\n",
        "X1 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5\n",
        "X2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=10 m=2\n",
    ] + TAIL)
    netlist.write_text(text)
    main(["--check", str(netlist)])
    assert netlist.read_text() == text
    assert "2 kit mosfets" in capsys.readouterr().out


@pytest.mark.parametrize("multiplier", ["M=48", "nf=2", "mult=4"])
def test_check_refuses_copies_under_one_draw(tmp_path, multiplier):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("".join(HEAD + [
        "X1 t64 on_b vrefh vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=5.8 ps=40.58"
        f" w=20 l=0.35 {multiplier}\n",
    ] + TAIL))
    with pytest.raises(SystemExit) as failure:
        main(["--check", str(netlist)])
    assert "already merged" in str(failure.value)
