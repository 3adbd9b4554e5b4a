#!/usr/bin/env python3
"""Type the README's table of results from the last whole sign-off run."""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build/signoff/magpie/spec/table.md"
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


def row_names():
    names = {}
    for config in ("signoff/magpie.limits.toml", "signoff/magpie.toml"):
        for row in tomllib.loads((ROOT / config).read_text()).get("spec", []):
            names[row["about"]] = row["name"]
    return names


def main(run):
    if not TABLE.is_file():
        sys.exit(f"{TABLE}: no sign-off table; run signoff run signoff/magpie.toml first")
    names = row_names()
    lines = [line for line in TABLE.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        sys.exit(f"{TABLE}: unexpected columns {header}")

    out = [BEGIN,
           f"Typed by tools/results_table.py from the table of {run}.",
           "",
           "| Row | Limit | Value | Corner | View | Status |",
           "|---|---|---|---|---|---|"]
    for line in lines[2:]:
        about, limit, worst, unit, where, _, _, status = [cell.strip() for cell in line.strip("|").split("|")]
        if about not in names:
            sys.exit(f"{TABLE}: no row is about '{about}'")
        view = "schematic" if "schematic" in status else "extracted" if "extracted" in status else "none"
        value = f"{worst} {unit}" if worst else "not measured"
        out.append(f"| {names[about]} | {limit} {unit} | {value} | {where or '-'} | {view} | {status} |")
    out.append(END)

    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md: no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + "\n".join(out) + tail)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py 'name of the run'")
    main(sys.argv[1])
