#!/usr/bin/env python3
"""Type records/events.md from the excitation_recovery and events_pins runs of make excitation-recovery."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import RecordError, figures, source, tree  # noqa: E402

# figure, column heading
COLUMNS = (
    ("idd_ua", "Supply, excitation on (uA)"),
    ("idd_off_ua", "Supply, excitation off (uA)"),
    ("release_on_us", "Tee released after a late excitation (us)"),
    ("recovery_on_us", "Gain within 0.25% after a late excitation (us)"),
    ("release_return_us", "Tee released after the return (us)"),
    ("recovery_return_us", "Gain within 0.25% after the return (us)"),
)


PINS_COLUMNS = (
    ("gain_1", "Gain, bridge on from the start (V/V)"),
    ("gain_2", "Gain 1 ms after the last edge (V/V)"),
    ("gain_change_pct", "Change (%)"),
    ("idd_off_ua", "Supply, bridge off (uA)"),
    ("tee_closed_after_us", "Tee closed from 500 us after the last edge (us)"),
)


def table(printed, columns, run):
    cells = []
    for figure, _ in columns:
        if figure not in printed or not math.isfinite(printed[figure]):
            raise RecordError(f"{run}: no {figure}")
        cells.append(f"{printed[figure]:.4g}")
    return cells


def main(folders, command, out, *corners):
    folder, pins_folder = folders.split(",")
    base = Path(folder) / "spec" / "excitation_recovery"
    rows, views = [], set()
    for corner in corners:
        run = base / corner
        printed = figures(run / "run.log")
        views.add(source(run / "cells.spice"))
        rows.append(f"| {corner} | " + " | ".join(table(printed, COLUMNS, run)) + " |")
    pins_run = Path(pins_folder) / "spec" / "events_pins" / "tt"
    views.add(source(pins_run / "cells.spice"))
    pins = table(figures(pins_run / "run.log"), PINS_COLUMNS, pins_run)
    if len(views) != 1:
        raise RecordError(f"runs on different views: {sorted(views)}")

    text = [
        "# Bridge excitation switched in operation",
        "",
        f"Typed by records/events.py from `{command}` on the {tree()}, {views.pop()}, without mismatch. "
        "The excitation_recovery bench applies +4 mV through the bench bridge and compares the output, "
        "one chopper period at a time, with a run whose excitation is on from the start. In one case the "
        "excitation is switched on at 300 us, in the other it is switched off at 300 us and on again at "
        "800 us. A recovery of 0 us means that no period after the step left the 0.25% band, and the "
        "supply with the excitation off is its mean from 400 to 800 us.",
        "",
        "| Corner | " + " | ".join(heading for _, heading in COLUMNS) + " |",
        "|---|" + "---|" * len(COLUMNS),
        *rows,
        "",
        "The events_pins bench drives the macro through its pins alone at tt: VDD from 0 in 10 us with 60 mV "
        "of 10 kHz ripple from then on, the clock from 100 us, and the excitation on at 800 us, off at 1.6 ms "
        "and on again at 2.1 ms. It measures the gain from +4 mV and -4 mV 1 ms after the last edge, against "
        "the same run with the excitation on from the start measured at 600 us.",
        "",
        "| " + " | ".join(heading for _, heading in PINS_COLUMNS) + " |",
        "|" + "---|" * len(PINS_COLUMNS),
        "| " + " | ".join(pins) + " |",
    ]
    Path(out).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit("usage: events.py RECOVERY_FOLDER,PINS_FOLDER 'command' OUT.md CORNER...")
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        sys.exit(f"events: {error}")
