#!/usr/bin/env python3
"""Type records/events.md from the excitation_recovery runs of make excitation-recovery."""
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


def main(folder, command, out, *corners):
    base = Path(folder) / "spec" / "excitation_recovery"
    rows, views = [], set()
    for corner in corners:
        run = base / corner
        printed = figures(run / "run.log")
        views.add(source(run / "cells.spice"))
        cells = []
        for figure, _ in COLUMNS:
            if figure not in printed or not math.isfinite(printed[figure]):
                raise RecordError(f"{run}: no {figure}")
            cells.append(f"{printed[figure]:.4g}")
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")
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
    ]
    Path(out).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit("usage: events.py RUN_FOLDER 'command' OUT.md CORNER...")
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        sys.exit(f"events: {error}")
