#!/usr/bin/env python3
"""Type records/slow_ramp_long.md from the slow_ramp runs of make slow-ramp-long, one a corner."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import describe, figures, RecordError, rows_and_corners, source, tree  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/magpie.limits.toml", "signoff/magpie.toml")

# figure, the 10 ms row whose limit it is read against
FIGURES = (("vg_cm_err_mv", "slow_ramp_vg_cm"), ("vg_diff_mv", "slow_ramp_vg_diff"))



def spoken(ramp):
    """'100 ms' for the '100m' that signoff puts in a run's name."""
    units = {"m": "ms", "u": "us"}
    if ramp[-1:] in units:
        return f"{ramp[:-1]} {units[ramp[-1]]}"
    return f"{ramp} s"


def run_of(folder, corner):
    """(ramp as signoff names it, run folder) of the one slow_ramp run at this corner."""
    base = Path(folder) / "spec" / "slow_ramp"
    found = sorted(base.glob(f"{corner}_ramp_*"))
    if len(found) != 1:
        raise RecordError(f"{base}: {len(found)} runs at {corner}, expected one with a ramp set")
    return re.sub(rf"^{corner}_ramp_", "", found[0].name), found[0]


def main(folder, command, out, *names):
    rows, corners = rows_and_corners(CONFIGS)
    if unknown := [name for name in names if name not in corners]:
        raise RecordError(f"unknown corners {unknown}")

    ramps, lines, missed, netlists = set(), [], [], set()
    for name in names:
        ramp, run = run_of(folder, name)
        ramps.add(ramp)
        netlists.add(source(run / "cells.spice"))
        printed = figures(run / "run.log")
        cells = []
        for figure, row in FIGURES:
            if figure not in printed or not math.isfinite(printed[figure]):
                raise RecordError(f"{run}: no {figure}")
            value, limit = printed[figure], rows[row]["max"]
            if value > limit:
                missed.append(f"{figure} at {name}")
            cells.append(f"{value:.4g}")
        lines.append(f"| {name} | {describe(corners[name])} | " + " | ".join(cells) + " |")
    if len(ramps) != 1:
        raise RecordError(f"runs with different ramps: {sorted(ramps)}")
    ramp = spoken(ramps.pop())
    if len(netlists) != 1:
        raise RecordError(f"runs on different views: {sorted(netlists)}")

    limits = " and ".join(f"{rows[row]['max']:g} {rows[row]['unit']} for {figure} ({row})" for figure, row in FIGURES)
    text = [
        f"# Virtual grounds after a {ramp} supply ramp",
        "",
        f"Typed by records/slow_ramp_long.py from `{command}` on the {tree()}. The slow_ramp bench "
        f"ramps VDD from 0 over {ramp} with the clocks running from the start, and reads the virtual "
        "grounds of input_bias 2 ms after the ramp, without mismatch. The 10 ms rows allow " + limits + ".",
        "",
        "| Corner | Process, supply, temperature, passives | vg_cm_err_mv | vg_diff_mv |",
        "|---|---|---|---|",
        *lines,
        "",
        f"View simulated: {netlists.pop()}, input_bias alone.",
        f"Outside the 10 ms rows' limits: {', '.join(missed) if missed else 'none'}.",
    ]
    Path(out).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit("usage: slow_ramp_long.py RUN_FOLDER 'command' OUT.md CORNER...")
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        sys.exit(f"slow_ramp_long: {error}")
