#!/usr/bin/env python3
"""The model's gain at the codes of the transistors' gain-code run, for doc/gain_code.png."""
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "records"))

from magpie.model import Parameters, compile_model, trim_gain  # noqa: E402
from magpie.waves import MeasurementError  # noqa: E402
from figures import RecordError  # noqa: E402
from model_records import run_folder  # noqa: E402


def main(model_run, transistors, out):
    with open(transistors) as handle:
        codes = [int(row["code"]) for row in csv.DictReader(handle)]
    if not codes:
        raise MeasurementError(f"{transistors}: no codes")

    # The noise is off, as in the model bench, because the transistors' transient is noiseless.
    parameters = Parameters.read(run_folder(Path(model_run)) / "model_params.txt")
    folder = Path(out).parent / "model_gain_code"
    model = compile_model(folder, parameters, quiet=True)
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "gain"])
        for code in codes:
            writer.writerow([code, f"{trim_gain(model, code, folder):.6f}"])


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: model_gain_code.py MODEL_RUN TRANSISTORS.csv OUT.csv")
    try:
        main(*sys.argv[1:])
    except (MeasurementError, RecordError, OSError) as error:
        sys.exit(f"model_gain_code: {error}")
