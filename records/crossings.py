#!/usr/bin/env python3
"""Type records/crossings.md from the runs of make crossings."""
import csv
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import describe, RecordError, rows_and_corners, tree  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/magpie.limits.toml", "signoff/magpie.toml", "records/crossings.toml")


def drawn_cells():
    cells = []
    for config in CONFIGS:
        cells += [cell["name"] for cell in tomllib.loads((ROOT / config).read_text()).get("cell", []) if cell.get("layout")]
    return cells



def judge(row, value):
    if row.get("stretch"):
        return "stretch"
    low, high = row.get("min"), row.get("max")
    return "met" if (low is None or value >= low) and (high is None or value <= high) else "MISSED"


def worse(row, value, than):
    """Whether `value` lies further on the failing side of the row than `than`."""
    if "max" in row:
        return value > than
    return value < than


def main(folder, command, out, *names):
    rows, corners = rows_and_corners(CONFIGS)
    if unknown := [name for name in names if name not in corners]:
        raise RecordError(f"unknown corners {unknown}")
    table = {}
    for values in (Path(part) / "spec" / "values.csv" for part in folder.split(",")):
        if not values.is_file():
            raise RecordError(f"{values}: no values")
        with values.open() as handle:
            entries = list(csv.DictReader(handle))
        for entry in entries:
            if entry["row"] not in rows:
                raise RecordError(f"{values}: unknown row {entry['row']}")
            try:
                value = float(entry["value"])
            except ValueError:
                raise RecordError(f"{values}: '{entry['value']}' is not a number") from None
            corner = entry["where"].split(" sample ")[0]
            found = table.setdefault(entry["row"], {})
            if corner not in found or worse(rows[entry["row"]], value, found[corner][0]):
                found[corner] = (value, entry["unit"], entry["netlist"])

    lines = ["# Crossings of the specification's ranges", "",
             f"Typed by records/crossings.py from `{command}` on the {tree()}.", "",
             "| Corner | Process, supply, temperature, passives |", "|---|---|"]
    lines += [f"| {name} | {describe(corners[name])} |" for name in names]
    lines += ["", "| Row | Limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    missed = []
    for name, found in sorted(table.items()):
        row = rows[name]
        limit = " ".join(part for part in (f"min {row['min']:g}" if "min" in row else "",
                                           f"max {row['max']:g}" if "max" in row else "") if part)
        cells = []
        for corner in names:
            if corner not in found:
                cells.append("not run")
                continue
            value, unit, netlist = found[corner]
            verdict = judge(row, value)
            if verdict == "MISSED":
                missed.append(f"{name} at {corner}")
            cells.append(f"{value:.4g} {unit} {verdict}")
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    views = sorted({netlist for found in table.values() for _, _, netlist in found.values()})
    drawn = drawn_cells()
    extracted = f", with {', '.join(drawn)} extracted wherever a bench holds it" if drawn else ""
    lines += ["", f"Views simulated: {', '.join(views)}{extracted}.",
              f"Missed: {', '.join(missed) if missed else 'none'}."]
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        sys.exit("usage: crossings.py RUN_FOLDER[,RUN_FOLDER...] 'command' OUT.md CORNER...")
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        sys.exit(f"crossings: {error}")
