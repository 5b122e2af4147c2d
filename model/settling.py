"""Full-scale settling of the model against the transistor settling bench, three corners, both modes."""

import subprocess
import sys
from pathlib import Path

from measure.records import MeasureError
from measure.settle import settling

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/strumdac.toml"
CORNERS = ("typical", "slow", "fast")
MODES = {1: "fast", 0: "low-power"}
OUT = ROOT / "build" / "model" / "settling.txt"


def run_folder(bench, corner, mode):
    return ROOT / "build" / "signoff" / f"strumdac.sim.{bench}" / "spec" / bench / f"{corner}_fast_{mode}"


def simulate(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}")


def main():
    rows = []
    try:
        for corner in CORNERS:
            simulate("settling", corner)
            transistor = {mode: settling(run_folder("settling", corner, mode) / "settle.txt")["settle_us"]
                          for mode in MODES}
            simulate("model", corner)
            model = {mode: settling(run_folder("model", corner, mode) / "model_settle.txt")["settle_us"]
                     for mode in MODES}
            for mode, name in MODES.items():
                rows.append((corner, name, transistor[mode], model[mode]))
    except MeasureError as error:
        print(f"model settling error: {error}", file=sys.stderr)
        return 1

    lines = [f"{'corner':<8} {'mode':<10} {'transistor_us':>13} {'model_us':>9} {'difference_us':>13}"]
    for corner, name, transistor, model in rows:
        lines.append(f"{corner:<8} {name:<10} {transistor:>13.3f} {model:>9.3f} {model - transistor:>+13.3f}")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
