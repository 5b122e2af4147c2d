"""Plots for the datasheet from a sign-off run's bench folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.dac import codes_from, errors_lsb  # noqa: E402
from measure.glitch import level_before  # noqa: E402
from measure.records import one, read_records, table  # noqa: E402

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/strumdac/spec")
OUT = Path("doc/img")
MODES = {"fast_1": "fast mode", "fast_0": "low-power mode"}
CORNERS = ("typical", "slow", "fast")


def linearity_outputs(corner, suffix):
    path = RUN / "linearity" / f"{corner}_{suffix}" / "linearity.txt"
    return codes_from(table(read_records(path), "vout", 2, path), path)


def inl_plot():
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=80, sharex=True)
    for column, (suffix, label) in enumerate(MODES.items()):
        for corner in CORNERS:
            outputs = linearity_outputs(corner, suffix)
            codes = sorted(outputs)
            errors, _, _ = errors_lsb(outputs)
            inl = [errors[c] for c in codes]
            dnl = [0.0] + [errors[c] - errors[c - 1] for c in codes[1:]]
            axes[0, column].plot(codes, inl, marker=".", label=corner)
            axes[1, column].plot(codes, dnl, marker=".", label=corner)
        axes[0, column].set(title=f"INL, {label}", ylabel="INL (LSB)", ylim=(-0.5, 0.5))
        axes[1, column].set(title=f"DNL, {label}", ylabel="DNL (LSB)", xlabel="code", ylim=(-0.25, 0.25))
    for panel in axes.flat:
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "inl_dnl.png")


def offset_plot():
    figure, panel = plt.subplots(figsize=(5, 3.2), dpi=80)
    for suffix, label in MODES.items():
        folders = sorted((RUN / "offset").glob(f"typical_{suffix}_sample_*"))
        if not folders:
            raise SystemExit(f"no offset samples for typical_{suffix} in {RUN}")
        offsets = [one(read_records(folder / "offset.txt"), "vos") * 1e3 for folder in folders]
        panel.hist(offsets, bins=np.arange(-10, 10.5, 1), alpha=0.6,
                   label=f"{label}, {len(offsets)} samples, sigma {np.std(offsets, ddof=1):.2f} mV")
    panel.set(xlabel="input-referred offset (mV)", ylabel="samples", title="offset before trim, typical")
    panel.grid(True, alpha=0.3)
    panel.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "offset_histogram.png")


def settling_plot():
    figure, (rise, fall) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80, sharey=True)
    for suffix, label in MODES.items():
        folder = RUN / "settling" / f"slow_{suffix}"
        wave = np.loadtxt(folder / "settle.dat")
        edges = sorted(table(read_records(folder / "settle.txt"), "edge", 2))
        for axes, (t_edge, _) in zip((rise, fall), edges):
            axes.plot((wave[:, 0] - t_edge) * 1e6, wave[:, 1], label=label)
    rise.set(xlabel="time from the code change (us)", ylabel="out (V)", title="code 0 to 63, slow corner")
    fall.set(xlabel="time from the code change (us)", title="code 63 to 0, slow corner")
    for axes in (rise, fall):
        axes.set_xlim(-0.5, 3)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "settling.png")


def edge_traces(folder, record, wave):
    """{direction: (time from the edge in us, out less its level before in mV)} of one run."""
    data = np.loadtxt(folder / wave)
    traces = {}
    for t_edge, direction in table(read_records(folder / record), "edge", 2):
        before = level_before(data[:, 0], data[:, 1], t_edge)
        traces[int(direction)] = ((data[:, 0] - t_edge) * 1e6, (data[:, 1] - before) * 1e3)
    return traces


def step_panel(axes, bench, folder_of, title):
    for corner in CORNERS:
        traces = edge_traces(RUN / bench / folder_of(corner), "glitch.txt", "glitch.dat")
        for panel, direction in zip(axes, (1, 0)):
            panel.plot(*traces[direction], label=corner)
    for panel, edge in zip(axes, title):
        panel.set(title=edge, xlim=(-0.5, 4), ylim=(-15, 15))
        panel.axhspan(-12.5, 12.5, color="0.9", zorder=0)
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=7)


def transients_plot():
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=80, sharex=True, sharey=True)
    step_panel(axes[0], "mode", lambda corner: f"{corner}_code_0",
               ("low-power to fast, code 0", "fast to low-power, code 0"))
    step_panel(axes[1], "supply_step", lambda corner: f"{corner}_code_0_fast_1",
               ("vdd 1.2 to 1.32 V in 1 us, fast mode, code 0", "vdd 1.32 to 1.2 V in 1 us, fast mode, code 0"))
    for panel in axes[:, 0]:
        panel.set(ylabel="out - level before (mV)")
    for panel in axes[1]:
        panel.set(xlabel="time from the edge (us)")
    figure.tight_layout()
    figure.savefig(OUT / "transients.png")


def model_plot():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80, sharey=True)
    for panel, (suffix, label) in zip(axes, MODES.items()):
        for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
            path = RUN / "model" / f"{corner}_{suffix}" / "model_table.txt"
            rows = np.loadtxt(path, comments="#")
            if rows.shape != (64, 5):
                raise SystemExit(f"{path}: expected 64 codes of 5 columns")
            panel.plot(rows[:, 0], rows[:, 2], color=colour, label=f"{corner}, transistors")
            panel.plot(rows[:, 0], rows[:, 4], color=colour, linestyle="none", marker=".",
                       label=f"{corner}, model")
        panel.set(xlabel="code", title=f"INL, {label}", ylim=(-0.5, 0.5))
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=6, ncol=2)
    axes[0].set(ylabel="INL (LSB)")
    figure.tight_layout()
    figure.savefig(OUT / "model_inl.png")


def run_folder(bench, *names):
    """The first of the named run folders that exists; a sign-off run writes 1 or 1.0 as it read it."""
    for name in names:
        for spelling in (name, name.replace(".0", "")):
            if (RUN / bench / spelling).is_dir():
                return RUN / bench / spelling
    raise SystemExit(f"no run folder {names[0]} of {bench} in {RUN}")


def power_plot():
    figure, (current, wakeup) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for corner in CORNERS:
        folder = run_folder("powerdown", f"{corner}_code_32.0")
        wave = np.loadtxt(folder / "powerdown.dat")
        edge = one(read_records(folder / "powerdown.txt"), "edge")
        current.semilogy((wave[:, 0] - edge) * 1e6, np.maximum(np.abs(wave[:, 1]), 1e-12) * 1e9, label=corner)
        for suffix, style in (("fast_1.0", "-"), ("fast_0.0", "--")):
            folder = run_folder("wake", f"{corner}_{suffix}")
            wave = np.loadtxt(folder / "wake.dat")
            edge = one(read_records(folder / "wake.txt"), "edge")
            mode = "fast" if suffix == "fast_1.0" else "low-power"
            wakeup.plot((wave[:, 0] - edge) * 1e6, wave[:, 1], style, label=f"{corner}, {mode}")
    current.set(xlabel="time from the load of en = 0 (us)", ylabel="vdd current (nA)",
                title="power-down, code 32, fast mode", xlim=(-2, 200))
    wakeup.set(xlabel="time from the load of en = 1 (us)", ylabel="out (V)", title="wake-up, code 63",
               xlim=(-1, 20))
    for panel in (current, wakeup):
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "power.png")


def trim_figures(folder):
    figures = {}
    for line in (folder / "command.log").read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def trim_plot():
    figure, (curve, spread) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for suffix, label in MODES.items():
        for temp, style in (("0", "-"), ("70", "--")):
            folder = run_folder("trim", f"typical_{suffix}_temp_{temp}")
            rows = table(read_records(folder / "trim.txt"), "offset", 3, folder)
            codes, offsets = zip(*sorted((row[0], row[1] * 1e3) for row in rows))
            curve.plot(codes, offsets, style, marker=".", label=f"{label}, {temp} C")
        folders = sorted((RUN / "trim").glob(f"typical_{suffix}_sample_*"))
        if not folders:
            raise SystemExit(f"no trim samples for typical_{suffix} in {RUN}")
        figures = [trim_figures(folder) for folder in folders]
        spread.hist([f["untrimmed_mv"] for f in figures], bins=np.arange(-10, 10.5, 1), alpha=0.4,
                    label=f"{label}, before trim")
        spread.hist([f["residual_signed_mv"] for f in figures], bins=np.arange(-1, 1.05, 0.1), alpha=0.7,
                    label=f"{label}, trimmed, {len(figures)} samples")
    curve.set(xlabel="trim code", ylabel="offset at sum (mV)", title="offset against trim code, typical, no mismatch")
    spread.set(xlabel="input-referred offset (mV)", ylabel="samples", title="offset before and after trim, typical")
    for panel in (curve, spread):
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(OUT / "trim.png")


def trimmed_plot():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80, sharey=True)
    folders = sorted((RUN / "trim_glitch").glob("typical_sample_*"))
    if not folders:
        raise SystemExit(f"no trim_glitch samples at typical in {RUN}")
    for index, folder in enumerate(folders):
        traces = edge_traces(folder, "trim_glitch.txt", "trim_glitch.dat")
        for panel, direction in zip(axes, (0, 1)):
            label = f"trimmed, {len(folders)} samples" if index == 0 else None
            panel.plot(*traces[direction], color="tab:blue", alpha=0.3, linewidth=0.8, label=label)
    untrimmed = edge_traces(RUN / "mode" / "typical_code_0", "glitch.txt", "glitch.dat")
    for panel, direction, title in zip(axes, (0, 1), ("fast to low-power, code 0", "low-power to fast, code 0")):
        panel.plot(*untrimmed[direction], color="tab:red", label="untrimmed, no mismatch")
        panel.set(title=title, xlim=(-0.5, 4), ylim=(-15, 15), xlabel="time from the edge (us)")
        panel.axhspan(-12.5, 12.5, color="0.9", zorder=0)
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=7)
    axes[0].set(ylabel="out - level before (mV)")
    figure.tight_layout()
    figure.savefig(OUT / "mode_trimmed.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    inl_plot()
    settling_plot()
    transients_plot()
    offset_plot()
    model_plot()
    power_plot()
    trim_plot()
    trimmed_plot()
