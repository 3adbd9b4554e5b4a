#!/usr/bin/env python3
"""Type records/integration_runs.md from the runs of make integration-runs."""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import RecordError, figures, tree  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_hot_lowv"]
SEEDS = 8
CONFIGS = ["signoff/magpie.limits.toml", "signoff/magpie.toml"]

# pins figures: (name, heading, unit, worst is the largest)
PINS = [
    ("gain", "Gain (V/V)", "", None),
    ("vout_cm_err_mv", "Output CM from VDD/2 (mV)", "mV", True),
    ("swing_margin_mv", "Swing margin (mV)", "mV", False),
    ("square_wave_mv", "Square wave (mV)", "mV", True),
    ("spike_mv", "Spike (mV)", "mV", True),
    ("pair_settle_ns", "Pair settling (ns)", "ns", True),
    ("window_us", "Window closed (us)", "us", True),
    ("idd_ua", "Supply, without IREF (uA)", "uA", True),
    ("ck_load_ff", "CLK load, charge of a rising edge over VDD (fF)", "fF", True),
    ("ckb_load_ff", "CLKB load, charge of a rising edge over VDD (fF)", "fF", True),
]

IN_USE = [
    ("trim_16_15", "TRIM 16 to 15 at +4 mV"),
    ("trim_31_0", "TRIM 31 to 0 at +4 mV"),
    ("overload_50mv", "50 mV for 100 us, then +4 mV"),
    ("overload_200mv", "200 mV for 100 us, then +4 mV"),
]
IN_USE_FIGURES = [
    ("level_change_pct", "Output change (%)"),
    ("recovery_us", "Back within 0.1% (us)"),
    ("excursion_mv", "Largest period mean off the end level (mV)"),
    ("ground_cm_mv", "Ground CM off VCMI, peak (mV)"),
    ("tee_closed_us", "Tee closed after the event (us)"),
    ("swing_margin_mv", "Least distance from a rail (mV)"),
]


def run_figures(folder, bench, run):
    """The deck's and the post script's figures of one run."""
    base = Path(folder) / "spec" / bench / run
    found = figures(base / "run.log")
    if (base / "post.log").is_file():
        found.update(figures(base / "post.log"))
    return found


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise RecordError(f"{where}: no {name}")
    return found[name]


def limits():
    """{row: (min, max, unit, stretch, corners)} of every spec row of the macro's configurations.

    A row with no corner list runs at every corner."""
    rows = {}
    for config in CONFIGS:
        with open(ROOT / config, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False),
                                     row.get("corners", CORNERS))
    return rows


def values(folder):
    """[(row, corner, setting, value)] from a run folder's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = []
    with path.open() as stream:
        for entry in csv.DictReader(stream):
            match = re.fullmatch(r"(\w+) (\w+=[\w.]+)", entry["where"])
            if not match:
                raise RecordError(f"{path}: where '{entry['where']}' is not 'corner name=value'")
            try:
                value = float(entry["value"])
            except ValueError:
                raise RecordError(f"{path}: '{entry['value']}' is not a number") from None
            found.append((entry["row"], match[1], match[2], value))
    if not found:
        raise RecordError(f"{path}: no values")
    return found


def margin(value, low, high):
    """Distance inside the nearer limit, negative outside it."""
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def bounds(low, high, unit):
    parts = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return f"{', '.join(parts)} {unit}"


def pins_section(folder):
    lines = [
        "## Through the pins",
        "",
        "The pins bench at every corner, without mismatch and on the 8 locked seeds. Each cell",
        "gives the figure without mismatch, then the range over the seeds. Square wave",
        "is the mean of the last quarter of phase A less that of phase B, spike the largest",
        "distance of either output from its last-quarter mean within a half period, and pair",
        "settling the delay after an edge from which the mean of one sample in phase A and one in",
        "the next phase B at the same delay stays within 1 mV.",
        "",
        f"Run: `signoff sim signoff/magpie_excitation.toml pins --corner {','.join(CORNERS)} --samples {SEEDS}`.",
        "",
        "| Figure | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for name, heading, _, largest in PINS:
        cells = []
        for corner in CORNERS:
            nominal = need(run_figures(folder, "pins", corner), name, f"pins {corner}")
            seeds = [need(run_figures(folder, "pins", f"{corner}_sample_{seed}"), name, f"pins {corner} seed {seed}")
                     for seed in range(1, SEEDS + 1)]
            cells.append(f"{nominal:.4g}; {min(seeds):.4g} to {max(seeds):.4g}")
        lines.append(f"| {heading} | " + " | ".join(cells) + " |")
    return lines


def row_section(title, text, folder, run, settings, names):
    rows = limits()
    found = values(folder)
    lines = [f"## {title}", "", *text, "", f"Run: `{run}`.", "",
             "| Row | Limit | " + " | ".join(f"Worst at {names[setting]}" for setting in settings) + " | Met |",
             "|---|---|" + "---|" * len(settings) + "---|"]
    for row in sorted({entry[0] for entry in found}):
        if row not in rows:
            raise RecordError(f"{folder}: row {row} is in no configuration")
        low, high, unit, stretch, corners = rows[row]
        cells, met = [], True
        for setting in settings:
            chosen = [(value, corner) for name, corner, where, value in found
                      if name == row and where == setting and corner in corners]
            if not chosen:
                raise RecordError(f"{folder}: no {row} at {setting}")
            value, corner = min(chosen, key=lambda pair: margin(pair[0], low, high))
            met &= margin(value, low, high) >= 0
            cells.append(f"{value:.5g} ({corner})")
        verdict = ("yes" if met else "no") + (" (stretch)" if stretch else "")
        lines.append(f"| {row} | {bounds(low, high, unit)} | " + " | ".join(cells) + f" | {verdict} |")
    return lines


def common_mode_offset(folder):
    lines = ["", "Offset on the 8 locked seeds at tt, signed, at each bridge common mode:", "",
             "| Seed | 0.855 V (uV) | 0.9 V (uV) | 0.945 V (uV) |", "|---|---|---|---|"]
    for seed in range(1, SEEDS + 1):
        cells = []
        for setting in ("1.71", "1.8", "1.89"):
            found = run_figures(folder, "offset", f"tt_exc0_{setting}_sample_{seed}")
            cells.append(f"{need(found, 'offset_signed_uv', f'offset exc0={setting} seed {seed}'):+.3f}")
        lines.append(f"| {seed} | " + " | ".join(cells) + " |")
    return lines


def in_use_section(folder):
    lines = [
        "## In operation",
        "",
        "The in_use bench powers the macro up through its pins as the pins bench does, applies +4 mV",
        "from 600 us, and at 700 us changes the TRIM code or drives the input into overload for",
        "100 us. Recovery is the time from the code change, or from the end of the overload, until",
        "the one-period mean of the output difference stays within 0.1% of its level over the last",
        "10 periods (1000 to 1100 us).",
        "",
        "Run: `signoff sim records/diagnostics.toml in_use --corner tt,ss_cold --samples 0`.",
    ]
    for corner in ("tt", "ss_cold"):
        found = run_figures(folder, "in_use", corner)
        lines += ["", f"At {corner}:", "", "| Case | " + " | ".join(heading for _, heading in IN_USE_FIGURES) + " |",
                  "|---|" + "---|" * len(IN_USE_FIGURES)]
        for case, title in IN_USE:
            cells = [f"{need(found, f'{case}_{name}', f'in_use {corner}'):.4g}" for name, _ in IN_USE_FIGURES]
            lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return lines


def main(folder, command, out):
    folder = Path(folder)
    lines = [
        "# Integration runs",
        "",
        f"Typed by records/integration_runs.py from `{command}` on the {tree()}. Every run simulates",
        "ota_stage1 extracted and the other cells from their schematics.",
        "",
        *pins_section(folder / "pins"),
        "",
        *row_section("IREF range", [
            "The short benches of the macro with IREF at 9 uA and 11 uA, without mismatch, at every corner.",
            "Each row is judged at its own corners, and a row on seeds on its runs without mismatch only.",
        ], folder / "iref", f"signoff sim signoff/magpie.toml fullscale offset supply noise ac loop ota --corner {','.join(CORNERS)} "
           "--samples 0 --at iref=9u,11u", ["iref=9u", "iref=11u"], {"iref=9u": "9 uA", "iref=11u": "11 uA"}),
        "",
        *row_section("Input common mode", [
            "The fullscale bench with its bridge excitation at 1.71 V and 1.89 V, so that the inputs sit at",
            "0.855 V and 0.945 V, at every corner without mismatch. Each row is judged at its own corners.",
        ], folder / "common_mode", f"signoff sim signoff/magpie.toml fullscale --corner {','.join(CORNERS)} --samples 0 "
           "--at exc0=1.71,1.89", ["exc0=1.71", "exc0=1.89"], {"exc0=1.71": "0.855 V", "exc0=1.89": "0.945 V"}),
        *common_mode_offset(folder / "common_mode_offset"),
        "",
        "Run: `signoff sim signoff/magpie.toml offset --corner tt --samples 8 --at exc0=1.71,1.8,1.89`.",
        "",
        *in_use_section(folder / "in_use"),
    ]
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: integration_runs.py RUN_FOLDER 'command' OUT.md")
    try:
        main(*sys.argv[1:])
    except (RecordError, OSError) as error:
        sys.exit(f"integration_runs: {error}")
