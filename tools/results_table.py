#!/usr/bin/env python3
"""Type the results tables of the README and the datasheet from the last whole sign-off run."""
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("magpie", "magpie_excitation", "ota_stage1")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
SHEET_BEGIN = "<!-- datasheet rows: begin -->"
SHEET_END = "<!-- datasheet rows: end -->"
AREA_BEGIN = "<!-- area: begin -->"
AREA_END = "<!-- area: end -->"

# MIM plates at the capm spacing plus the metal enclosure on each side
MIM_MARGIN_UM = 1.2
DRAWN = "ota_stage1"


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
        view = f"schematic, {', '.join(held)} extracted" if held else "schematic"
        if bench and bench["name"] == "model":
            view = f"model, against the transistors ({view})"
        views[row["about"]] = view
    return {row["about"]: row["name"] for row in rows}, views


def holds(bench, cell):
    """Whether a bench of the macro simulates `cell`: its deck includes the OTA, or its command lists it."""
    if "deck" in bench:
        return "spice/ota.spice" in (ROOT / bench["deck"]).read_text()
    return cell in bench.get("cell", [])


def table_rows(name):
    """Each row of one configuration's sign-off table, as a dict of its columns plus name and view."""
    table = ROOT / f"build/signoff/{name}/spec/table.md"
    if not table.is_file():
        sys.exit(f"{table}: no sign-off table; run signoff run signoff/{name}.toml first")
    names, views = configuration(name)
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        sys.exit(f"{table}: unexpected columns {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(expected):
            sys.exit(f"{table}: garbled line '{line}'")
        row = dict(zip(["about", "limit", "worst", "unit", "where", "least", "greatest", "status"], cells))
        if row["about"] not in names:
            sys.exit(f"{table}: no row is about '{row['about']}'")
        row["name"] = names[row["about"]]
        row["view"] = views[row["about"]] if row["worst"] else "none"
        rows.append(row)
    return rows


def typical(name):
    """Each row's figure at tt without mismatch, from the run's values.csv."""
    path = ROOT / f"build/signoff/{name}/spec/values.csv"
    if not path.is_file():
        sys.exit(f"{path}: missing")
    values = {}
    with path.open() as stream:
        for record in csv.DictReader(stream):
            if record["where"] == "tt":
                values.setdefault(record["row"], record["value"])
    return values


def rows_of(name):
    out = []
    for row in table_rows(name):
        value = f"{row['worst']} {row['unit']}" if row["worst"] else "not measured"
        out.append(f"| {row['name']} | {row['limit']} {row['unit']} | {value} | {row['where'] or '-'} | {row['view']} | {row['status']} |")
    return out


def sheet_rows(run):
    out = [f"Typed by tools/results_table.py from the tables of {run}. Min and max are over the corners",
           "and seeds that each row runs. Typ is the figure at tt without mismatch, where the row runs there.",
           "",
           "| Row | What | Limit | Min | Typ | Max | Unit | Source | Status |",
           "|---|---|---|---|---|---|---|---|---|"]
    for name in CONFIGS:
        typ = typical(name)
        for row in table_rows(name):
            cells = [row["name"], row["about"], row["limit"], row["least"] or "-", typ.get(row["name"], "-"),
                     row["greatest"] or "-", row["unit"], row["view"], row["status"]]
            out.append("| " + " | ".join(cells) + " |")
    return out


def device_area(netlist):
    """(transistor gate area, MIM footprint, resistor area) of one schematic netlist, in um2."""
    text = netlist.read_text().replace("\n+", " ")
    gates = mim = resistors = 0.0
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        sizes = {key.upper(): float(value) for key, value in re.findall(r"\b(\w+)=([0-9.]+)(?=\s|$)", line)}
        if "fet_01v8" in line:
            gates += sizes["W"] * sizes["L"]
        elif "cap_mim" in line:
            mim += (sizes["W"] + MIM_MARGIN_UM) * (sizes["L"] + MIM_MARGIN_UM)
        elif "res_high_po_0p35" in line:
            resistors += 0.35 * sizes["L"]
        elif "res_high_po " in line:
            resistors += sizes["W"] * sizes["L"]
        elif "sky130_fd_pr__" in line:
            sys.exit(f"{netlist}: no area rule for '{line.split()[0]}'")
    return gates, mim, resistors


def area_table(run):
    """The drawn block's area as signoff reports it, and an estimate for the rest of the macro."""
    report = ROOT / f"build/signoff/{DRAWN}/report.json"
    if not report.is_file():
        sys.exit(f"{report}: missing")
    drawn = json.loads(report.read_text())["figures"][f"{DRAWN}.area_um2"]
    gates, _, _ = device_area(ROOT / f"build/netlist/{DRAWN}.spice")
    density = drawn / gates
    out = [f"Typed by tools/results_table.py. The {DRAWN} area is signoff's {DRAWN}.area_um2 from {run}.",
           f"The other cells are not drawn: their area is an estimate, gate area times {density:.1f} (the ratio that",
           f"the drawn {DRAWN} shows), MIM capacitors at their plate plus {MIM_MARGIN_UM} um each way, and poly resistors",
           "at their body, with no capacitor placed over active circuits.",
           "",
           "| Cell | Area (um2) | Source |",
           "|---|---|---|",
           f"| {DRAWN} | {drawn:,.0f} | drawn, as reported |"]
    total = drawn
    for netlist in sorted((ROOT / "build/netlist").glob("*.spice")):
        if netlist.stem == DRAWN:
            continue
        gates, mim, resistors = device_area(netlist)
        estimate = gates * density + mim + resistors
        total += estimate
        out.append(f"| {netlist.stem} | {estimate:,.0f} | estimate |")
    out.append(f"| magpie_ccia | {total:,.0f} | estimate, before wiring between cells |")
    return out


def splice(path, begin, end, lines):
    text = path.read_text()
    if begin not in text or end not in text:
        sys.exit(f"{path.name}: no markers {begin}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + "\n".join([begin, *lines, end]) + tail)


def main(run):
    out = [f"Typed by tools/results_table.py from the tables of {run}.",
           "",
           "| Row | Limit | Value | Corner | View | Status |",
           "|---|---|---|---|---|---|"]
    for name in CONFIGS:
        out += rows_of(name)
    splice(ROOT / "README.md", BEGIN, END, out)

    sheet = ROOT / "doc/datasheet.md"
    splice(sheet, SHEET_BEGIN, SHEET_END, sheet_rows(run))
    splice(sheet, AREA_BEGIN, AREA_END, area_table(run))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py 'name of the run'")
    main(sys.argv[1])
