#!/usr/bin/env python3
"""Trimmed-gain measurement of the trim bench at a list of codes, in one ngspice run."""
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from magpie import MeasurementError  # noqa: E402

CODES = (0, 4, 8, 12, 15, 16, 20, 24, 28, 31)
TEMPERATURE = 27.0

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def sweep(header, netlist):
    """One deck that measures the first code, then each next code after alterparam and reset."""
    after = []
    for code in CODES[1:]:
        after += [f"alterparam code={code}", "reset", trim.TRAN, f"wrdata code{code}.txt {trim.VECTORS}"]
    return trim.deck(f"code{CODES[0]}", header, netlist, CODES[0], (".temp 27", ".param vdd=1.8"), after)


def main():
    folder = Path(trim.setting("SIGNOFF_DIR"))
    header, netlist = trim.setting("SIGNOFF_HEADER"), trim.setting("SIGNOFF_NETLIST")
    for code in CODES:
        (folder / f"code{code}.txt").unlink(missing_ok=True)
    trim.simulate(folder, "gain_code", sweep(header, netlist), TEMPERATURE, len(CODES))
    for code in CODES:
        gain, ground = trim.measure(folder / f"code{code}.txt")
        print(f"gain_code_{code} = {gain:.6f}")
        print(f"vg_dc_mv_code_{code} = {ground * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.BenchError, MeasurementError, OSError) as error:
        sys.exit(f"gain_code: {error}")
