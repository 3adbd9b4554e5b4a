#!/usr/bin/env python3
"""Type records/model_records.md and its spectrum from the model at tt, with the model bench's parameters."""
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "records"))
from figures import RecordError, mean_sigma, tree  # noqa: E402
from magpie import MeasurementError, choose_code  # noqa: E402
from magpie.gain import MID_CODE, PERIOD, TARGET  # noqa: E402
from magpie.model import BITS, HARMONICS, Parameters, compile_model, integrated, noise_density, run_model, trim_gain  # noqa: E402

WORK = ROOT / "build" / "model_records"

# 1 s record: 20 steps a clock period put the ninth harmonic below the 1 MHz Nyquist
# frequency and keep the record near 100 MB.
RECORD_STOP = 1.0
RECORD_STEP = 0.5e-6
RECORD_SKIP = 10e-3
SEGMENT = 2 ** 19
BAND = (10.0, 1e3)

# Trim draws. The pole is exact at any step and 100 ns still puts 100 steps in a clock
# period, so the draws run at ten times the bench's step. A few draws are checked at both.
DRAWS = 500
DRAW_STEP = 100e-9
STEP_CHECKS = 5
UNITS_SIMULATED = 300
LIMIT_PCT = 0.25


def run_folder(out):
    """The one folder under `out` that holds model_params.txt."""
    found = sorted(Path(out).glob("**/model_params.txt"))
    if len(found) != 1:
        raise RecordError(f"{out}: {len(found)} model_params.txt files, expected exactly one")
    return found[0].parent


@dataclasses.dataclass
class Network:
    """Unit counts of one side, the same on both, and the mean unit."""

    fixed: int
    bits: list
    feedback: int
    unit: float

    @property
    def total(self):
        return self.fixed + sum(self.bits) + self.feedback


def network(parameters):
    """Unit counts from the capacitances of the parameters, which must be whole units."""
    smallest = (parameters.cbit0_p + parameters.cbit0_n) / 2
    counts = {}
    for side in "pn":
        values = [getattr(parameters, f"cfix_{side}"), *(getattr(parameters, f"cbit{bit}_{side}") for bit in range(BITS)),
                  getattr(parameters, f"cfb_{side}")]
        counts[side] = [round(value / smallest) for value in values]
        if any(count < 1 or abs(value / smallest / count - 1) > 0.01 for value, count in zip(values, counts[side])):
            raise RecordError(f"side {side}: the capacitances {values} are not whole units of {smallest:.6g} F")
    if counts["p"] != counts["n"]:
        raise RecordError(f"the sides have different unit counts {counts['p']} and {counts['n']}")
    total = sum(getattr(parameters, name) for name in ("cfix_p", "cfix_n", "cfb_p", "cfb_n"))
    total += sum(getattr(parameters, f"cbit{bit}_{side}") for bit in range(BITS) for side in "pn")
    fixed, *bits, feedback = counts["p"]
    return Network(fixed, bits, feedback, total / (2 * sum(counts["p"])))


def unit_size(cells):
    """(W, L) of the cap_mim_m3_1 units of cap_network, which must all be alike."""
    text = Path(cells).read_text(errors="replace")
    block = re.search(r"^\.subckt\s+cap_network\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise RecordError(f"{cells}: no subcircuit cap_network")
    sizes = set()
    for line in block[1].splitlines():
        if re.search(r"\bsky130_fd_pr__cap_mim_m3_1\b", line, re.I):
            width, length = re.search(r"\bW=(\S+)", line, re.I), re.search(r"\bL=(\S+)", line, re.I)
            if not (width and length):
                raise RecordError(f"{cells}: a cap_mim_m3_1 line without W and L: {line.strip()}")
            sizes.add((width[1], length[1]))
    if len(sizes) != 1:
        raise RecordError(f"{cells}: expected one size of cap_mim_m3_1 unit in cap_network, found {sorted(sizes) or 'none'}")
    return sizes.pop()


def unit_deck(header, width, length, count):
    lines = [
        "* magpie model records: mismatch of the MIM unit",
        f'.include "{header}"',
        ".param MC_MM_SWITCH=1",
        *(f"xunit{index} top 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length} MF=1 m=1" for index in range(1, count + 1)),
        "vtop top 0 0",
        ".control",
        "set num_threads=1",
        "op",
        *(f"print @c.xunit{index}.c1[capacitance]" for index in range(1, count + 1)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def unit_mismatch(run, out, folder):
    """(mean, relative sigma, W, L) of UNITS_SIMULATED units under the kit's mismatch."""
    width, length = unit_size(run / "cells.spice")
    header = run / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "unit.sp").write_text(unit_deck(header.resolve(), width, length, UNITS_SIMULATED))
    environment = dict(os.environ)
    if (Path(out) / "spice" / ".spiceinit").is_file():
        environment["SPICE_USERINIT_DIR"] = str((Path(out) / "spice").resolve())
    with (folder / "unit.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "unit.log").read_text(errors="replace")
    values = {int(match[1]): float(match[2]) for match in
              re.finditer(r"^@c\.xunit(\d+)\.c1\[capacitance\]\s*=\s*(\S+)", text, re.M | re.I)}
    if done.returncode or sorted(values) != list(range(1, UNITS_SIMULATED + 1)):
        raise RecordError(f"{folder / 'unit.log'}: {len(values)} unit values, expected {UNITS_SIMULATED} (exit {done.returncode})")
    mean, sigma = mean_sigma(list(values.values()))
    if sigma <= 0:
        raise RecordError(f"{folder / 'unit.log'}: every unit has the same value, so no mismatch was drawn")
    return mean, sigma / mean, width, length


# Spectrum

def spectrum(vvp, parameters, folder):
    """Output spectrum of 1 s at mid-code with the bridge balanced, and what it gives."""
    record = dataclasses.replace(parameters, step=RECORD_STEP)
    time, voutp, voutn = run_model(vvp, record, MID_CODE, [(0.0, 0.0)], RECORD_STOP, folder, "record")
    kept = time >= RECORD_SKIP
    time, output = time[kept], (voutp - voutn)[kept]
    freq, density = noise_density(time, output, SEGMENT)
    gain = parameters.gain(MID_CODE)

    # Harmonics of the clock over whole periods, with rising edges at whole periods. Each also
    # holds the noise in a band of 1/span, which the density beside the line gives.
    whole = int((time[-1] - time[0]) / PERIOD) * round(PERIOD / RECORD_STEP)
    phase = 2 * math.pi * time[:whole] / PERIOD
    lines, line_noise = [], []
    for harmonic in range(1, HARMONICS + 1):
        lines.append(abs(2 * np.mean(output[:whole] * np.exp(-1j * harmonic * phase))))
        centre = harmonic / PERIOD
        beside = (np.abs(freq - centre) < 0.1 * centre) & (np.abs(freq - centre) > 5 * freq[1])
        line_noise.append(math.sqrt(np.mean(density[beside] ** 2) * 2 / (whole * RECORD_STEP)))
    return {
        "freq": freq,
        "density": density,
        "noise_uv": integrated(freq, density / gain, *BAND) * 1e6,
        "offset_uv": float(np.mean(output[:whole])) / gain * 1e6,
        "lines": lines,
        "line_band_hz": 1 / (whole * RECORD_STEP),
        "line_noise": line_noise,
        "gain": gain,
        "segment_hz": 1 / (SEGMENT * RECORD_STEP),
    }


def plot(found, parameters, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq, density = found["freq"][1:], found["density"][1:]
    figure, (axes, lines) = plt.subplots(1, 2, figsize=(8, 4.5), dpi=100, gridspec_kw={"width_ratios": [2.2, 1]})
    axes.loglog(freq, density * 1e6, linewidth=0.5, color="tab:blue")
    axes.axvspan(*BAND, color="tab:green", alpha=0.15, label=f"{BAND[0]:g} Hz to {BAND[1] / 1e3:g} kHz: "
                 f"{found['noise_uv']:.3g} uV rms at the input")
    axes.axhline(parameters.en_floor * found["gain"] * 1e6, color="black", linestyle=":", linewidth=0.8,
                 label="en_floor times the gain")
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VOUTP - VOUTN (uV/rtHz)")
    axes.set_title("Output density", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)

    harmonics = np.arange(1, HARMONICS + 1)
    given = [getattr(parameters, f"ripple_a{h}") * 1e6 for h in harmonics]
    lines.semilogy(harmonics, np.array(found["lines"]) * 1e6, "o", color="tab:blue", label="in the record")
    lines.semilogy(harmonics, given, "x", color="tab:red", label="in the parameters")
    lines.semilogy(harmonics, np.array(found["line_noise"]) * 1e6, ":", color="black", linewidth=0.8,
                   label="noise in a line's band")
    lines.set_xticks(harmonics)
    lines.set_xlabel("Harmonic of the 100 kHz clock")
    lines.set_ylabel("Amplitude (uV)")
    lines.set_title("Chopper ripple", fontsize=10)
    lines.grid(True, which="both", linewidth=0.3)
    lines.legend(loc="lower left", fontsize=7)

    figure.suptitle(f"Model figures: tt, bridge balanced, code {MID_CODE}, {RECORD_STOP:g} s record", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Trim draws

def drawn(parameters, layout, sigma, index, step, quiet):
    """The parameters with every unit of both sides drawn anew, seeded by `index`."""
    generator = np.random.default_rng(index)
    values = {"step": step, "seed": index}
    if quiet:
        values.update(en_floor=0.0, en_flicker=0.0)
    for side in "pn":
        units = layout.unit * (1 + sigma * generator.standard_normal(layout.total))
        counts = [layout.fixed, *layout.bits, layout.feedback]
        groups = np.split(units, np.cumsum(counts)[:-1])
        names = [f"cfix_{side}", *(f"cbit{bit}_{side}" for bit in range(BITS)), f"cfb_{side}"]
        values.update({name: float(group.sum()) for name, group in zip(names, groups)})
    return dataclasses.replace(parameters, **values)


def trim(job):
    """(index, code, trimmed gain) of one draw: the trim procedure on the model."""
    vvp, parameters, layout, sigma, index, step, quiet, folder = job
    drawn_parameters = drawn(parameters, layout, sigma, index, step, quiet)
    folder.mkdir(parents=True, exist_ok=True)
    code = choose_code(trim_gain(vvp, drawn_parameters, MID_CODE, folder), MID_CODE)
    return index, code, trim_gain(vvp, drawn_parameters, code, folder)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def residual_pct(gain):
    return (gain / TARGET - 1) * 100


def main(out, command, record, picture, jobs):
    jobs = int(jobs)
    if jobs < 1:
        raise RecordError(f"jobs {jobs}: need one or more")
    run = run_folder(out)
    parameters = Parameters.read(run / "model_params.txt")
    layout = network(parameters)
    vvp = compile_model(WORK / "model")

    unit_mean, sigma, width, length = unit_mismatch(run, out, WORK / "unit")

    start = children_cpu()
    found = spectrum(vvp, parameters, WORK / "record")
    record_cpu = children_cpu() - start
    plot(found, parameters, picture)

    start = children_cpu()
    draws = [(vvp, parameters, layout, sigma, index, DRAW_STEP, False, WORK / f"draw_{index}")
             for index in range(1, DRAWS + 1)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(trim, draws))
    draws_cpu = children_cpu() - start

    # the first draws without noise, at both steps
    checks = [(vvp, parameters, layout, sigma, index, step, True, WORK / f"check_{index}_{step:g}")
              for step in (DRAW_STEP, parameters.step) for index in range(1, STEP_CHECKS + 1)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        checked = list(pool.map(trim, checks))
    coarse, fine = checked[:STEP_CHECKS], checked[STEP_CHECKS:]

    codes = [code for _, code, _ in results]
    residuals = [residual_pct(gain) for _, _, gain in results]
    mean, spread = mean_sigma(residuals)
    worst = max(residuals, key=abs)
    misses = [(index, code, value) for (index, code, _), value in zip(results, residuals) if abs(value) > LIMIT_PCT]
    step_change = max(abs(residual_pct(first[2]) - residual_pct(second[2])) for first, second in zip(coarse, fine))
    noise_change = max(abs(residual_pct(gain) - residuals[index - 1]) for index, _, gain in coarse)
    same_codes = [first[1] for first in coarse] == [second[1] for second in fine] == codes[:STEP_CHECKS]

    lines = [
        "# Model records at tt",
        "",
        f"Typed by records/model_records.py from `{command}` on the {tree()}, with the parameters that the model "
        f"bench wrote in {run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}/model_params.txt. Every figure "
        "here is a model figure: the real-number model in Icarus run with those parameters.",
        "",
        "## Parameters",
        "",
        "| Parameter | Value |",
        "|---|---|",
        f"| Network, each side | {layout.fixed} + {' + '.join(map(str, layout.bits))} units in, {layout.feedback} back, "
        f"unit {layout.unit * 1e15:.4g} fF |",
        f"| cp | {parameters.cp * 1e12:.4g} pF |",
        f"| a0 | {20 * math.log10(parameters.a0):.4g} dB |",
        f"| settle | {parameters.settle * 100:.4g} % |",
        f"| bw | {parameters.bw / 1e3:.4g} kHz |",
        f"| vos | {parameters.vos * 1e6:.4g} uV |",
        f"| en_floor | {parameters.en_floor * 1e9:.4g} nV/rtHz |",
        f"| en_flicker at 100 Hz | {parameters.en_flicker * 1e9:.4g} nV/rtHz |",
        f"| Gain at code {MID_CODE} | {found['gain']:.5g} |",
        "",
        "## Output spectrum",
        "",
        f"The model runs {RECORD_STOP:g} s at code {MID_CODE} with the bridge balanced, a step of "
        f"{RECORD_STEP * 1e6:g} us and noise seed {parameters.seed}. The first {RECORD_SKIP * 1e3:g} ms are left out, "
        f"and the density is a Hann-windowed average of segments of {SEGMENT} points ({found['segment_hz']:.3g} Hz bins). "
        "doc/model_spectrum.png shows it.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Input-referred noise, {BAND[0]:g} Hz to {BAND[1]:g} Hz | {found['noise_uv']:.3g} uV rms |",
        f"| Mean output over whole periods, referred to the input | {found['offset_uv']:.3g} uV |",
        "",
        f"The amplitude of a harmonic in the record also holds the noise in a band of {found['line_band_hz']:.3g} Hz "
        "about it, which the last column gives from the density beside the line. A line below its noise reads mostly noise.",
        "",
        "| Clock harmonic | Amplitude in the parameters | Amplitude in the record | Noise in that band |",
        "|---|---|---|---|",
        *(f"| {h} | {getattr(parameters, f'ripple_a{h}') * 1e6:.3g} uV | {found['lines'][h - 1] * 1e6:.3g} uV "
          f"| {found['line_noise'][h - 1] * 1e6:.3g} uV |" for h in range(1, HARMONICS + 1)),
        "",
        f"## Trim over {DRAWS} draws of the capacitor mismatch",
        "",
        f"A block simulation of {UNITS_SIMULATED} units of cap_mim_m3_1 (W = {width}, L = {length}, the netlist's unit) "
        f"with the kit's mismatch switched on after the tt header reads a mean of {unit_mean * 1e15:.4g} fF and a "
        f"sigma of {sigma * 100:.3g} %. Each draw gives every unit of both sides its own value with that sigma about "
        "the parameters' unit, then runs the trim procedure on the model: the gain at code "
        f"{MID_CODE}, the code chosen from it, and the gain at that code. The draws run at a step of "
        f"{DRAW_STEP * 1e9:g} ns with noise seed equal to the draw number.",
        "",
        "| Residual gain error | Value |",
        "|---|---|",
        f"| Mean | {mean:.4f} % |",
        f"| Sigma | {spread:.4f} % |",
        f"| Worst | {worst:.4f} % |",
        f"| Draws beyond {LIMIT_PCT:g} % | {len(misses)} |",
        "",
        "| Code | Draws |",
        "|---|---|",
        *(f"| {code} | {codes.count(code)} |" for code in sorted(set(codes))),
        "",
    ]
    if misses:
        lines += [f"Draws beyond {LIMIT_PCT:g} %:", "", "| Draw | Code | Residual |", "|---|---|---|",
                  *(f"| {index} | {code} | {value:.4f} % |" for index, code, value in misses), ""]
    else:
        lines += [f"No draw is beyond {LIMIT_PCT:g} %.", ""]
    lines += [
        f"Draws 1 to {STEP_CHECKS} were run again without noise, at {DRAW_STEP * 1e9:g} ns and at the bench's step of "
        f"{parameters.step * 1e9:g} ns. {'Every run chose the same code as the draw' if same_codes else 'Their codes differ from the draws'}. "
        f"The step moves their residuals by at most {step_change:.2g} % and the noise by at most {noise_change:.2g} %.",
        "",
        f"The 1 s record took {record_cpu:.0f} s of CPU and the draws {draws_cpu:.0f} s, on {jobs} jobs.",
    ]
    Path(record).write_text("\n".join(lines) + "\n")
    print(f"noise_10hz_1khz_uv = {found['noise_uv']:.4g}")
    print(f"residual_mean_pct = {mean:.4f}")
    print(f"residual_sigma_pct = {spread:.4f}")
    print(f"residual_worst_pct = {worst:.4f}")
    print(f"record_cpu_s = {record_cpu:.0f}")
    print(f"draws_cpu_s = {draws_cpu:.0f}")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: model_records.py RUN_FOLDER 'command' OUT.md OUT.png JOBS")
    try:
        main(*sys.argv[1:])
    except (RecordError, MeasurementError, OSError) as error:
        sys.exit(f"model_records: {error}")
