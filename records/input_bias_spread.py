#!/usr/bin/env python3
"""Type records/input_bias_spread.md from the runs of make input-bias-spread."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import RecordError, runs, sample_number, tree  # noqa: E402

SAMPLES = 200

# bench, figure, row, limit (mV)
FIGURES = [
    ("vg_op", "vg_diff_mv", "vg_op_diff", 0.2),
    ("vg_op", "vg_vcmi_mv", "vg_op_vcmi", 2.0),
    ("slow_ramp", "vg_cm_err_mv", "slow_ramp_vg_cm", 20.0),
    ("slow_ramp", "vg_diff_mv", "slow_ramp_vg_diff", 0.5),
]


def values(folder, bench, figure):
    found = {}
    for run, printed in runs(folder, bench).items():
        if figure not in printed or not math.isfinite(printed[figure]):
            raise RecordError(f"{bench} {run}: no {figure}")
        found[sample_number(run)] = printed[figure]
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise RecordError(f"{folder}: {len(found)} {bench} runs, expected seeds 1 to {SAMPLES}")
    return list(found.values())


def main(folder, command, out):
    lines = [
        "# Virtual-ground spread of input_bias at tt",
        "",
        f"Typed by records/input_bias_spread.py from `{command}` on the {tree()}. vg_op simulates",
        "the schematic with the extracted ota_stage1, and slow_ramp the input_bias schematic alone.",
        "",
        "| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds over the limit |",
        "|---|---|---|---|---|---|---|",
    ]
    for bench, figure, row, limit in FIGURES:
        found = values(folder, bench, figure)
        mean = sum(found) / len(found)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in found) / (len(found) - 1))
        over = sum(value > limit for value in found)
        lines.append(f"| {row} | at most {limit:g} mV | {len(found)} | {mean:.4g} mV | {sigma:.4g} mV "
                     f"| {max(found):.4g} mV | {over} |")
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: input_bias_spread.py RUN_FOLDER 'command' OUT.md")
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        sys.exit(f"input_bias_spread: {error}")
