#!/usr/bin/env python3
"""Type records/trim.md from the trim bench's runs on the eight locked seeds at tt."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import RecordError, run_date, runs, sample_number, source, tree  # noqa: E402

LIMIT = 0.25
TARGET = 50.0
SAMPLES = 8
FIGURES = ("trim_code", "gain_mid", "gain_trimmed", "gain_error_trimmed_pct")


def residual_pct(gain):
    return (gain / TARGET - 1) * 100


def seeds(folder):
    """{seed: (code, mid-code gain, trimmed gain, signed residual in %)} for seeds 1 to SAMPLES."""
    found = {}
    for run, printed in runs(folder, "trim", "command.log").items():
        if "_sample_" not in run:
            continue
        missing = [name for name in FIGURES if name not in printed or not math.isfinite(printed[name])]
        if missing:
            raise RecordError(f"trim {run}: no {', '.join(missing)}")
        residual = residual_pct(printed["gain_trimmed"])

        # the bench's own error, printed to 4 decimals, must agree with its trimmed gain
        if abs(abs(residual) - printed["gain_error_trimmed_pct"]) > 2e-4:
            raise RecordError(f"trim {run}: gain_error_trimmed_pct {printed['gain_error_trimmed_pct']} "
                              f"does not match gain_trimmed {printed['gain_trimmed']}")
        found[sample_number(run)] = (int(printed["trim_code"]), printed["gain_mid"], printed["gain_trimmed"], residual)
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise RecordError(f"{folder}: trim runs of seeds {sorted(found)}, expected seeds 1 to {SAMPLES}")
    return found


def worst(found):
    """The seed with the largest |residual|, the lower seed where two are equal."""
    return max(sorted(found), key=lambda seed: abs(found[seed][3]))


def misses(found):
    return [seed for seed in sorted(found) if abs(found[seed][3]) > LIMIT]


def netlist(folder):
    """cells.spice of the first seed's run, for the views that the run simulated."""
    return Path(folder) / "spec" / "trim" / "tt_sample_1" / "cells.spice"


def main(folder, command, out):
    found = seeds(folder)
    lines = [
        "# Gain trim at 27 C typical",
        "",
        "The trim bench applies +4 mV and -4 mV through the bench bridge at 27 C and 1.8 V, averages",
        "20 chopper periods at each level, fits the gain, picks the code nearest 50.00 and measures",
        "again with that code. The residual is the trimmed gain's error against 50.",
        "",
        "| Seed | Code | Mid-code gain (V/V) | Trimmed gain (V/V) | Residual (%) |",
        "|---|---|---|---|---|",
    ]
    for seed in sorted(found):
        code, mid, trimmed, residual = found[seed]
        lines.append(f"| {seed} | {code} | {mid:.4f} | {trimmed:.4f} | {residual:+.4f} |")

    largest = worst(found)
    missed = misses(found)
    listed = ", ".join(f"seed {seed} ({found[seed][3]:+.4f} %)" for seed in missed) or "none"
    lines += [
        "",
        f"Worst residual: {found[largest][3]:+.4f} % on seed {largest}.",
        "",
        f"Misses against {LIMIT:g} %: {listed}.",
        "",
        f"Source: {source(netlist(folder))}, simulated.",
        "",
        f"Run: `{command}`, typed by records/trim_record.py on {run_date()} from the {tree()}.",
    ]
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: trim.py RUN_FOLDER 'command' OUT.md")
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        sys.exit(f"trim: {error}")
