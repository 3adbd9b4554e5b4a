#!/usr/bin/env python3
"""Type records/datasheet_runs.md, and the CSV of gain against code, from the runs of make datasheet-runs."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import RecordError, run_date, runs, sample_number, source, tree  # noqa: E402

SAMPLES = 8
PERIOD = 10e-6
UNIT_CAP = 20e-15
BASE_UNITS = 235
MID_CODE = 16
GAIN = 50.2
DUTIES = (0.49, 0.5, 0.51)
EDGES = ("1n", "2n", "5n")
ARMS = ("350", "1k", "3k", "10k")
CODES = (0, 4, 8, 12, 15, 16, 20, 24, 28, 31)

# each run's folder under build/datasheet, and its command as the Makefile gives it
COMMANDS = {
    "duty": "signoff sim signoff/magpie.toml offset --corner tt --samples 8 --at duty=0.49,0.5,0.51 -j $(JOBS) --out build/datasheet/duty",
    "edges": "signoff sim records/diagnostics.toml offset_edges --corner tt --samples 8 -j $(JOBS) --out build/datasheet/edges",
    "rarm": "signoff sim signoff/magpie.toml fullscale --corner tt --samples 0 --at rarm=350,1k,3k,10k -j $(JOBS) --out build/datasheet/rarm",
    "single": "signoff sim records/diagnostics.toml input_resistance gain_code noise_spectrum startup --corner tt --samples 0 -j $(JOBS) --out build/datasheet/single",
}


def ohms(text):
    """350.0 for '350', 1000.0 for '1k'."""
    match = re.fullmatch(r"([\d.]+)(k?)", text)
    if not match:
        raise RecordError(f"'{text}' is not a resistance")
    return float(match[1]) * (1e3 if match[2] else 1.0)


def slope(xs, ys):
    """Least-squares slope of ys against xs."""
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if not spread:
        raise RecordError("the sweep has one point")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def figure(found, name, run):
    if name not in found or not math.isfinite(found[name]):
        raise RecordError(f"{run}: no {name}")
    return found[name]


def one_run(folder, bench, log="run.log"):
    """Figures of the single run of a bench without mismatch."""
    found = runs(folder, bench, log)
    if list(found) != ["tt"]:
        raise RecordError(f"{folder} {bench}: runs {sorted(found)}, expected tt alone")
    return found["tt"]


def duty_sweep(folder):
    """{seed: {duty: signed offset in uV}} for seeds 1 to SAMPLES, and {seed: ripple in mV} at 50 %."""
    table, ripples = {}, {}
    for run, found in runs(folder, "offset").items():
        match = re.fullmatch(r"tt_duty_([\d.]+)_sample_(\d+)", run)
        if not match:
            raise RecordError(f"{run}: not a duty run")
        seed, duty = int(match[2]), float(match[1])
        table.setdefault(seed, {})[duty] = figure(found, "offset_signed_uv", run)
        if duty == 0.5:
            ripples[seed] = figure(found, "ripple_mv", run)
    check_seeds(folder, table, DUTIES)
    return table, ripples


def edge_sweep(folder):
    """{seed: {edge in ns: signed offset in uV}} for seeds 1 to SAMPLES."""
    table = {}
    for run, found in runs(folder, "offset_edges").items():
        table[sample_number(run)] = {float(edge[:-1]): figure(found, f"offset_uv_edge_{edge}", run) for edge in EDGES}
    check_seeds(folder, table, [float(edge[:-1]) for edge in EDGES])
    return table


def check_seeds(folder, table, points):
    if sorted(table) != list(range(1, SAMPLES + 1)):
        raise RecordError(f"{folder}: seeds {sorted(table)}, expected 1 to {SAMPLES}")
    for seed, found in table.items():
        if sorted(found) != sorted(points):
            raise RecordError(f"{folder}: seed {seed} has {sorted(found)}, expected {sorted(points)}")


def arm_sweep(folder):
    """{arm resistance in ohm: gain} from the fullscale runs."""
    gains = {}
    for run, found in runs(folder, "fullscale").items():
        match = re.fullmatch(r"tt_rarm_([\w.]+)", run)
        if not match:
            raise RecordError(f"{run}: not an arm-resistance run")
        gains[ohms(match[1])] = figure(found, "gain", run)
    if sorted(gains) != sorted(map(ohms, ARMS)):
        raise RecordError(f"{folder}: arm resistances {sorted(gains)}, expected {ARMS}")
    return gains


def ripple_slope(ripple_mv):
    """Offset change in uV for 1 % of duty, from the peak-to-peak output ripple in mV."""
    return ripple_mv / 2 * 0.02 / GAIN * 1e3


def sensitivity_table(table, points, unit, label, digits=2):
    lines = ["| Seed | " + " | ".join(f"{label(point)}" for point in points) + f" | Slope ({unit}) |",
             "|---|" + "---|" * (len(points) + 1)]
    slopes = []
    for seed in sorted(table):
        values = [table[seed][point] for point in points]
        slopes.append(slope(points, values))
        lines.append(f"| {seed} | " + " | ".join(f"{value:+.{digits}f}" for value in values) + f" | {slopes[-1]:+.{digits}f} |")
    rms = math.sqrt(sum(value ** 2 for value in slopes) / len(slopes))
    worst = max(slopes, key=abs)
    return lines, rms, worst


def main(folder, jobs, out):
    folder = Path(folder)
    commands = {name: command.replace("$(JOBS)", jobs) for name, command in COMMANDS.items()}
    single = folder / "single"
    lines = [
        "# Datasheet runs at tt",
        "",
        f"Typed by records/datasheet_runs.py from `make datasheet-runs JOBS={jobs}` on {run_date()}, "
        f"from the {tree()}.",
        f"Every run simulates {source(folder / 'single/spec/noise_spectrum/tt/cells.spice')}.",
        "Offsets are signed, referred to the input through the mid-code gain as the offset bench does.",
    ]

    # duty cycle
    duties, ripples = duty_sweep(folder / "duty")
    rows, rms, worst = sensitivity_table({seed: {point * 100: value for point, value in found.items()}
                                          for seed, found in duties.items()},
                                         [duty * 100 for duty in DUTIES], "uV per %", lambda duty: f"{duty:g} % (uV)")
    rows[0] += " Ripple at 50 % (mV) | Ripple estimate (uV per %) |"
    rows[1] += "---|---|"
    for index, seed in enumerate(sorted(duties)):
        rows[index + 2] += f" {ripples[seed]:.1f} | {ripple_slope(ripples[seed]):.2f} |"
    lines += ["", "## Offset against the clock duty cycle", "",
              "The duty cycle is the fraction of the period with CLK high (phase A). The slope is the",
              "least-squares fit over the three points.", "", *rows, "",
              f"The sensitivity is {rms:.2f} uV per % of duty, rms over the {SAMPLES} seeds, and {worst:+.2f} uV per %",
              "at worst. Its sign follows each seed's own chopped offset. That offset leaves a square",
              "wave on the outputs (the ripple), and 1 % more of one phase leaves 2 % of its half",
              "amplitude in the mean. The estimate column is that, ripple/2 times 2 % over the mid-code",
              f"gain of {GAIN}, and it ignores the chopper spikes, which the peak-to-peak ripple includes.", "",
              f"Run: `{commands['duty']}`."]

    # clock edges
    edges = edge_sweep(folder / "edges")
    points = [float(edge[:-1]) for edge in EDGES]
    rows, rms, worst = sensitivity_table(edges, points, "uV per ns", lambda edge: f"{edge:g} ns (uV)", 3)
    repeat = max(abs(duties[seed][0.5] - edges[seed][2.0]) for seed in edges)
    lines += ["", "## Offset against the clock edges", "",
              "Both clocks get the same rise and fall time, and the half-level crossings stay where",
              "they are. The run at 2 ns repeats the offset bench, and the second table compares the two.", "",
              *rows, "",
              f"The sensitivity is {rms:.3f} uV per ns, rms over the {SAMPLES} seeds, and {worst:+.3f} uV per ns at worst.",
              f"The 2 ns runs differ from the offset bench by up to {repeat:.3f} uV, though they set the same",
              "edges through alter, so that is the resolution of these figures.",
              "", "| Seed | Offset bench at 2 ns (uV) | offset_edges at 2 ns (uV) |", "|---|---|---|"]
    lines += [f"| {seed} | {duties[seed][0.5]:+.4f} | {edges[seed][2.0]:+.4f} |" for seed in sorted(edges)]
    lines += ["", f"Run: `{commands['edges']}`."]

    # arm resistance and input resistance
    gains = arm_sweep(folder / "rarm")
    inputs = one_run(single, "input_resistance")
    rin = figure(inputs, "rin_diff_kohm", "input_resistance") * 1e3
    reference = gains[1e3]
    cin = (BASE_UNITS + MID_CODE) * UNIT_CAP
    lines += ["", "## Input resistance and the bridge arms", "",
              "The differential input resistance comes from the mean input current of a chopping run",
              f"at 0 mV and at +10 mV: {rin / 1e3:.1f} kohm for a current step of "
              f"{figure(inputs, 'iin_diff_na', 'input_resistance'):.3f} nA. A switched input capacitor of",
              f"{cin * 1e12:.2f} pF per side at 100 kHz gives 1/(2 f Cin) = {PERIOD / (2 * cin) / 1e3:.0f} kohm, and the run's",
              f"figure stands for {PERIOD / (2 * rin) * 1e12:.2f} pF per side. The rest is the capacitance that CH1 switches",
              "with Cin at CHP and CHN: the bottom plates, the switches and the wiring.",
              "",
              "The bridge has four arms of rarm, so each input sees rarm/2 and the differential source is",
              "rarm. The divider column is the 1 kohm gain scaled by (Rin + 1 kohm)/(Rin + rarm). The",
              "settling column is exp(-T/2/tau) with tau = rarm/2 times Cin, the part of each half",
              "period's charge that the source and Cin alone would leave undelivered.",
              "", "| rarm | Gain (V/V) | Change from 1 kohm (%) | Divider (%) | Settling left |",
              "|---|---|---|---|---|"]
    for arm in sorted(gains):
        divider = ((rin + 1e3) / (rin + arm) - 1) * 100
        tau = arm / 2 * cin
        name = f"{arm / 1e3:g} kohm" if arm >= 1e3 else f"{arm:g} ohm"
        lines.append(f"| {name} | {gains[arm]:.4f} | {(gains[arm] / reference - 1) * 100:+.4f} | {divider:+.4f} "
                     f"| {math.exp(-PERIOD / 2 / tau):.1e} |")
    largest = max(gains)
    lines += ["", f"At {largest / 1e3:g} kohm the run moves the gain by {(gains[largest] / reference - 1) * 100:+.3f} % and the "
              f"divider predicts {((rin + 1e3) / (rin + largest) - 1) * 100:+.3f} %."]
    lines += ["", f"Runs: `{commands['rarm']}` for the gains, and `{commands['single']}` for the input resistance",
              "(benches/input_resistance.sp)."]

    # gain against code
    code_run = one_run(single, "gain_code", "command.log")
    gains_by_code = {code: figure(code_run, f"gain_code_{code}", "gain_code") for code in CODES}
    lines += ["", "## Gain against trim code", "",
              "The trim bench's measurement (+4 mV and -4 mV, 20 periods each, a gain fit) at each code, in",
              "one ngspice run without mismatch. The ideal column scales the mid-code gain by",
              f"({BASE_UNITS} + code)/({BASE_UNITS} + {MID_CODE}).", "",
              "| Code | Gain (V/V) | Ideal (V/V) | Difference (%) |", "|---|---|---|---|"]
    for code, gain in gains_by_code.items():
        ideal = gains_by_code[MID_CODE] * (BASE_UNITS + code) / (BASE_UNITS + MID_CODE)
        lines.append(f"| {code} | {gain:.4f} | {ideal:.4f} | {(gain / ideal - 1) * 100:+.4f} |")
    step = (gains_by_code[CODES[-1]] / gains_by_code[CODES[0]]) ** (1 / (CODES[-1] - CODES[0]))
    lines += ["", f"From code {CODES[0]} to {CODES[-1]} the gain moves by {(step - 1) * 100:.3f} % per code on average.",
              "The figures are in build/datasheet/gain_code.csv for doc/gain_code.png.", "",
              f"Run: `{commands['single']}` (benches/gain_code.py)."]
    csv = folder / "gain_code.csv"
    csv.write_text("code,gain\n" + "".join(f"{code},{gain:.6f}\n" for code, gain in gains_by_code.items()))

    # noise
    noise = one_run(single, "noise_spectrum")
    for name, frequency in (("f_1k", 1e3), ("f_100k", 1e5)):
        if abs(figure(noise, name, "noise_spectrum") / frequency - 1) > 1e-6:
            raise RecordError(f"noise_spectrum: {name} = {noise[name]}, expected {frequency:g} Hz")
    lines += ["", "## Input-referred noise spectrum", "",
              "A .noise estimate with the choppers held in phase A (the noise bench's fixture), 10 Hz to",
              "1 MHz at 20 points per decade. The chopped noise is not simulated.", "",
              "| Frequency | Noise (nV/rtHz) |", "|---|---|",
              f"| 1 kHz | {figure(noise, 'vn_1k_nv', 'noise_spectrum'):.2f} |",
              f"| 100 kHz | {figure(noise, 'vn_100k_nv', 'noise_spectrum'):.2f} |", "",
              f"Run: `{commands['single']}` (benches/noise_spectrum.sp)."]

    # start-up
    startup = one_run(single, "startup", "post.log")
    lines += ["", "## Start-up", "",
              "VDD ramps from 0 in 10 us with the clocks and +10 mV running (the startup bench).", "",
              "| Figure | Value |", "|---|---|",
              f"| Settled within 1 % and 20 mV of common mode | {figure(startup, 'settle_us', 'startup'):.1f} us |",
              f"| Gain from the +10 mV and -10 mV plateaus | {figure(startup, 'gain_ref', 'startup'):.4f} V/V |",
              f"| Virtual-ground difference on the +10 mV plateau | {figure(startup, 'vg_dc_mv', 'startup'):.4f} mV |",
              "", f"Run: `{commands['single']}`. The waveform is startup.txt in its run folder,",
              "drawn in doc/startup.png."]

    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: datasheet_runs.py RUN_FOLDER JOBS OUT.md")
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        sys.exit(f"datasheet_runs: {error}")
