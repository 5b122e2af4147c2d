"""The model's transfer curve against the transistors': INL error, the model's INL and the table."""

import sys
from pathlib import Path

from .dac import LAST_CODE, codes_from, errors_lsb, inl_dnl, step_ok
from .records import MeasureError, read_records, run_main, table
from .settle import settling

FAILED = 999.0
TABLE = "model_table.txt"


def transfer(path):
    """Outputs by code of a linearity record, and whether its small-step check passed."""
    records = read_records(path)
    outputs = codes_from(table(records, "vout", 2, path), path)
    if sorted(outputs) != list(range(LAST_CODE + 1)):
        raise MeasureError(f"{path}: every code from 0 to 63 needed once")
    alive = all(step_ok(*row) for row in table(records, "step", 4, path))
    return outputs, alive


def inl_error(transistor, model):
    """Largest |INL(model) - INL(transistors)| in LSB, each INL against its own end points,
    with the code where it occurs and both INL curves."""
    if sorted(transistor) != sorted(model) or sorted(model) != list(range(LAST_CODE + 1)):
        raise MeasureError("both transfer curves need every code from 0 to 63 once")
    inl_transistor, _, _ = errors_lsb(transistor)
    inl_model, _, _ = errors_lsb(model)
    differences = {code: abs(inl_model[code] - inl_transistor[code]) for code in model}
    worst = max(differences, key=differences.get)
    return differences[worst], worst, inl_transistor, inl_model


def write_table(path, transistor, model, inl_transistor, inl_model):
    lines = ["# code transistor_v transistor_inl_lsb model_v model_inl_lsb"]
    for code in range(LAST_CODE + 1):
        lines.append(f"{code} {transistor[code]:.7f} {inl_transistor[code]:.5f} "
                     f"{model[code]:.7f} {inl_model[code]:.5f}")
    Path(path).write_text("\n".join(lines) + "\n")


def compare(folder):
    """Figures of the model bench from the records in its run folder, and the per-code table."""
    folder = Path(folder)
    transistor, transistor_alive = transfer(folder / "linearity.txt")
    model, model_alive = transfer(folder / "model_linearity.txt")
    error, code, inl_transistor, inl_model = inl_error(transistor, model)
    model_inl, _, deviation = inl_dnl(model)
    transistor_inl, _, _ = inl_dnl(transistor)
    write_table(folder / TABLE, transistor, model, inl_transistor, inl_model)
    if not (transistor_alive and model_alive):
        error = model_inl = FAILED
    return {
        "inl_error_lsb": error,
        "inl_error_code": float(code),
        "inl_lsb": model_inl,
        "endpoint_deviation_lsb": deviation,
        "transistor_inl_lsb": transistor_inl,
        "model_settle_us": settling(folder / "model_settle.txt")["settle_us"],
    }


def main(argv=None):
    return run_main(compare, ".", argv)


if __name__ == "__main__":
    sys.exit(main())
