#!/usr/bin/env python3
"""Type a spread record (records/NAME_spread.md) from 200 seeds of a group of benches at tt."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import RecordError, mean_sigma, runs, sample_number, tree  # noqa: E402

SAMPLES = 200

# title, views, then (bench, figure, row, "max" or "min", limit, unit) for each figure;
# a figure with no row of its own has row and limit None
SPREADS = {
    "input_bias": (
        "Virtual-ground spread of input_bias at tt",
        "vg_op simulates the schematic with the extracted ota_stage1, and slow_ramp the input_bias schematic alone.",
        [("vg_op", "vg_diff_mv", "vg_op_diff", "max", 0.2, "mV"),
         ("vg_op", "vg_vcmi_mv", "vg_op_vcmi", "max", 2.0, "mV"),
         ("slow_ramp", "vg_cm_err_mv", "slow_ramp_vg_cm", "max", 20.0, "mV"),
         ("slow_ramp", "vg_diff_mv", "slow_ramp_vg_diff", "max", 0.5, "mV")],
    ),
    "swing": (
        "Output swing and gain spread at tt",
        "fullscale simulates the schematic with the extracted ota_stage1.",
        [("fullscale", "swing_margin_mv", "output_swing", "min", 250.0, "mV"),
         ("fullscale", "gain", "function_typical", "min", 49.2, "V/V"),
         ("fullscale", "gain", "function_typical", "max", 51.2, "V/V")],
    ),
}

SPREADS["loop"] = (
    "Phase margins over mismatch at tt",
    "The loop bench simulates the schematic with the extracted ota_stage1, with all three probes in one closed copy of the macro.",
    [("loop", "pm_signal_deg", "pm_signal_seeds", "min", 50.0, "deg"),
     ("loop", "pm_cmfb1_deg", "pm_cmfb1_seeds", "min", 50.0, "deg"),
     ("loop", "pm_cmfb2_deg", "pm_cmfb2_seeds", "min", 50.0, "deg")],
)

GROUND_VIEWS = "The ground_comparator bench simulates the input_bias schematic alone, with the clock held and both grounds swept together around VCMI."
GROUND_FIGURES = [("ground_comparator", "trip_min_mv", "ground_trip_min", "min", 4.0, "mV"),
                  ("ground_comparator", "trip_max_mv", "ground_trip_max", "max", 18.0, "mV"),
                  ("ground_comparator", "offset_mv", None, "max", None, "mV"),
                  ("ground_comparator", "offset_abs_mv", None, "max", None, "mV")]
for name, corner in (("ground_comparator", "tt"), ("ground_comparator_cold", "ss_cold")):
    SPREADS[name] = (f"Ground comparator trip points at {corner}", GROUND_VIEWS, GROUND_FIGURES)

OTA_VIEWS = "The ota bench simulates the schematics of bias, cmfb1, ota_stage2 and cmfb2 with the extracted ota_stage1."
OTA_FIGURES = [("ota", "a0_db", "open_loop_gain", "min", 90.0, "dB"),
               ("ota", "cmfb1_margin_pct", "cmfb1_range", "min", 25.0, "%"),
               ("ota", "o1_cm", None, "max", None, "V"),
               ("ota", "idd_ota_ua", None, "max", None, "uA")]
# the supply spread that the bias must hold, as a share of the mean
SUPPLY_SPREAD = {"ota": ("idd_ota_ua", 3.0)}
for name, corner in (("ota", "tt"), ("ota_cold", "ss_cold")):
    SPREADS[name] = (f"OTA operating point and open-loop gain spread at {corner}", OTA_VIEWS, OTA_FIGURES)


SPREADS["pins"] = (
    "Through the pins after a real power-up, at tt",
    "The pins bench simulates the schematic with the extracted ota_stage1, powered up through its pins from a 50 us supply ramp with no .ic on internal nodes.",
    [("pins", "gain", "pins_gain_seeds", "min", 47.7, "V/V"),
     ("pins", "gain", "pins_gain_seeds", "max", 52.7, "V/V"),
     ("pins", "vout_cm_err_mv", "pins_vout_cm_seeds", "max", 50.0, "mV"),
     ("pins", "swing_margin_mv", "pins_swing_seeds", "min", 250.0, "mV"),
     ("pins", "square_wave_mv", None, "max", None, "mV"),
     ("pins", "spike_mv", None, "max", None, "mV"),
     ("pins", "pair_settle_ns", None, "max", None, "ns"),
     ("pins", "window_us", None, "max", None, "us")],
)


# benches whose figures a post script prints
POST_LOGS = {"loop": "post.log", "pins": "post.log"}


def values(folder, bench, figure):
    """The figure of every seed, leaving out the run without mismatch."""
    found = {}
    for run, printed in runs(folder, bench, POST_LOGS.get(bench, "run.log")).items():
        if "_sample_" not in run:
            continue
        if figure not in printed or not math.isfinite(printed[figure]):
            raise RecordError(f"{bench} {run}: no {figure}")
        found[sample_number(run)] = printed[figure]
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise RecordError(f"{folder}: {len(found)} {bench} runs, expected seeds 1 to {SAMPLES}")
    return list(found.values())


def main(name, folder, command, out):
    if name not in SPREADS:
        raise RecordError(f"no spread named {name}")
    title, views, figures = SPREADS[name]
    lines = [
        f"# {title}",
        "",
        f"Typed by records/spread.py from `{command}` on the {tree()}. {views}",
        "",
        "| Row | Limit | Seeds | Mean | Sigma | Worst | Seeds outside the limit |",
        "|---|---|---|---|---|---|---|",
    ]
    for bench, figure, row, side, limit, unit in figures:
        found = values(folder, bench, figure)
        mean, sigma = mean_sigma(found)
        worst = max(found) if side == "max" else min(found)
        if row is None:
            lines.append(f"| {figure} (no row) | - | {len(found)} | {mean:.4g} {unit} | {sigma:.4g} {unit} "
                         f"| {worst:.4g} {unit} | - |")
            continue
        outside = sum(value > limit if side == "max" else value < limit for value in found)
        bound = "at most" if side == "max" else "at least"
        lines.append(f"| {row} | {bound} {limit:g} {unit} | {len(found)} | {mean:.4g} {unit} | {sigma:.4g} {unit} "
                     f"| {worst:.4g} {unit} | {outside} |")
    if name in SUPPLY_SPREAD:
        figure, limit = SUPPLY_SPREAD[name]
        mean, sigma = mean_sigma(values(folder, "ota", figure))
        share = 100 * sigma / mean
        verdict = "within" if share <= limit else "outside"
        lines += ["", f"The OTA's supply current has a sigma of {share:.2f}% of its mean, {verdict} the "
                  f"{limit:g}% that the bias is designed for."]
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: spread.py NAME RUN_FOLDER 'command' OUT.md")
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        sys.exit(f"spread: {error}")
