#!/usr/bin/env python3
"""Type the README's table of results from the last whole sign-off run."""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("magpie", "ota_stage1")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


def configuration(name):
    """(row names by their 'about', the view of the run) of one configuration."""
    table = tomllib.loads((ROOT / f"signoff/{name}.toml").read_text())
    rows = list(table.get("spec", []))
    if "include" in table:
        rows += tomllib.loads((ROOT / table["include"]).read_text()).get("spec", [])
    drawn = [cell["name"] for cell in table.get("cell", []) if cell.get("layout")]
    benches = {bench["name"]: bench for bench in table.get("bench", [])}
    views = {}
    for row in rows:
        bench = benches.get(row["figure"].split(".")[0])
        if table.get("kind") == "analog":
            views[row["about"]] = "extracted"
            continue
        held = [cell for cell in drawn if bench and holds(bench, cell)]
        views[row["about"]] = f"schematic, {', '.join(held)} extracted" if held else "schematic"
    return {row["about"]: row["name"] for row in rows}, views


def holds(bench, cell):
    """Whether a bench of the macro simulates `cell`: its deck includes the OTA, or its command lists it."""
    if "deck" in bench:
        return "spice/ota.spice" in (ROOT / bench["deck"]).read_text()
    return cell in bench.get("cell", [])


def rows_of(name):
    table = ROOT / f"build/signoff/{name}/spec/table.md"
    if not table.is_file():
        sys.exit(f"{table}: no sign-off table; run signoff run signoff/{name}.toml first")
    names, views = configuration(name)
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        sys.exit(f"{table}: unexpected columns {header}")
    out = []
    for line in lines[2:]:
        about, limit, worst, unit, where, _, _, status = [cell.strip() for cell in line.strip("|").split("|")]
        if about not in names:
            sys.exit(f"{table}: no row is about '{about}'")
        shown = views[about] if worst else "none"
        value = f"{worst} {unit}" if worst else "not measured"
        out.append(f"| {names[about]} | {limit} {unit} | {value} | {where or '-'} | {shown} | {status} |")
    return out


def main(run):
    out = [BEGIN,
           f"Typed by tools/results_table.py from the tables of {run}.",
           "",
           "| Row | Limit | Value | Corner | View | Status |",
           "|---|---|---|---|---|---|"]
    for name in CONFIGS:
        out += rows_of(name)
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
