#!/usr/bin/env python3
"""Model parameters from block simulations of this run's circuit, and the model against the transistors' trim."""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from magpie import MeasurementError, bandwidth, period_mean, read_wrdata  # noqa: E402
from magpie.gain import PERIOD  # noqa: E402
from magpie.model import Parameters, compile_model, gain_by_code, trim_gain  # noqa: E402

BenchError = trim.BenchError

UNIT = "sky130_fd_pr__cap_mim_m3_1"
BITS = 5
HARMONICS = 9
SIDES = {"p": ("vgp", "chp", "fbp"), "n": ("vgn", "chn", "fbn")}

# Unchopped after CH2: the stage-1 devices gated by these ports, and the whole of these cells
AFTER_CH2_GATES = ("vbpc", "vbns")
AFTER_CH2_CELLS = ("cmfb1", "ota_stage2", "cmfb2")
FLICKER_BAND = (10.0, 1e3)

# as benches/offset.sp
CHOP_STOP = 620e-6
CHOP_PERIODS = 50

SOURCES = ("spice/ota.spice", "spice/magpie_ccia.spice")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FLICKER_VECTOR = re.compile(r"^onoise[._][a-z]+\.(.+)[._]1overf$")


# SPICE text

def spice_number(text):
    """A SPICE number with its scale suffix (3, 3u, 150f, 1.5meg); anything else fails."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    ports: list
    instances: list = field(default_factory=list)


def _tokens(line):
    """Whitespace-separated fields, keeping quoted and braced values whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:'[^']*'|\{[^}]*\}|[^\s'{])+", line)


def subcircuits(text):
    """{name: Subcircuit} of every .subckt in a netlist, names and nodes in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    cells, current = {}, None
    for line in lines:
        fields = _tokens(line)
        if fields[0] == ".subckt":
            ports = [name for name in fields[2:] if "=" not in name]
            current = cells[fields[1]] = Subcircuit(ports)
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0][0] == "x":
            positional = [name for name in fields[1:] if "=" not in name]
            params = dict(name.split("=", 1) for name in fields[1:] if "=" in name)
            if not positional:
                raise BenchError(f"instance '{fields[0]}' has no subcircuit name")
            current.instances.append(Instance(fields[0], positional[:-1], positional[-1], params))
    return cells


def is_transistor(instance):
    return re.search(r"sky130_fd_pr__[np]fet", instance.model) is not None


def instance_paths(cells, top, target, prefix):
    """Hierarchical names of every instance of `target` below `top`, itself instantiated as `prefix`."""
    paths = []
    for instance in cells.get(top, Subcircuit([])).instances:
        path = f"{prefix}.{instance.name}"
        if instance.model == target:
            paths.append(path)
        elif instance.model in cells:
            paths += instance_paths(cells, instance.model, target, path)
    return paths


# Capacitor units

@dataclass
class Side:
    fixed: int
    feedback: int
    bits: list


@dataclass
class Network:
    width: float
    length: float
    sides: dict


def _plate(network, bit, chopper):
    """The node that the TRIM switch of `bit` joins to `chopper`."""
    gate = f"trim{bit}"
    plates = set()
    for instance in network.instances:
        if is_transistor(instance) and len(instance.nodes) == 4 and instance.nodes[1] == gate:
            drain, source = instance.nodes[0], instance.nodes[2]
            if chopper in (drain, source):
                plates.add(source if drain == chopper else drain)
    if len(plates) != 1:
        found = "no switch" if not plates else f"switches to {sorted(plates)}"
        raise BenchError(f"cap_network: bit {bit} has {found} between {chopper.upper()} and a plate, gated by {gate.upper()}")
    return plates.pop()


def count_units(text):
    """The MIM units of cap_network, per side: fixed input, feedback and each trim bit."""
    cells = subcircuits(text)
    if "cap_network" not in cells:
        raise BenchError("the netlist has no cap_network subcircuit")
    network = cells["cap_network"]
    units = [instance for instance in network.instances if instance.model == UNIT]
    if not units:
        raise BenchError(f"cap_network has no {UNIT}")

    sizes = set()
    for unit in units:
        try:
            sizes.add((spice_number(unit.params["w"]), spice_number(unit.params["l"])))
        except KeyError:
            raise BenchError(f"cap_network: {unit.name} gives no w or l") from None
        # a multiplied unit would be counted once
        for key in ("m", "mf", "mult"):
            if spice_number(unit.params.get(key, "1")) != 1:
                raise BenchError(f"cap_network: {unit.name} has {key}={unit.params[key]}")
    if len(sizes) != 1:
        raise BenchError(f"cap_network mixes unit sizes {sorted(sizes)}")
    width, length = sizes.pop()

    sides = {}
    for side, (ground, chopper, feedback) in SIDES.items():
        plates = {_plate(network, bit, chopper): bit for bit in range(BITS)}
        fixed, fed, bits = 0, 0, [0] * BITS
        for unit in units:
            ends = set(unit.nodes)
            if ground not in ends or len(ends) != 2:
                continue
            (other,) = ends - {ground}
            if other == chopper:
                fixed += 1
            elif other == feedback:
                fed += 1
            elif other in plates:
                bits[plates[other]] += 1
            else:
                raise BenchError(f"cap_network: {unit.name} joins {ground.upper()} to {other}, which is no input, feedback or trim plate")
        if not fixed or not fed or not all(bits):
            raise BenchError(f"cap_network side {side}: {fixed} fixed, {fed} feedback and {bits} trim units, none may be 0")
        sides[side] = Side(fixed, fed, bits)
    return Network(width, length, sides)


# Flicker noise of the devices after CH2

def after_ch2(cells, top="magpie_ccia", prefix="xdut"):
    """Hierarchical prefixes of the devices whose low-frequency noise chopping leaves alone."""
    for cell in ("ota_stage1",) + AFTER_CH2_CELLS:
        if cell not in cells:
            raise BenchError(f"the netlist has no {cell} subcircuit")
    prefixes = []
    for path in instance_paths(cells, top, "ota_stage1", prefix):
        prefixes += [f"{path}.{instance.name}" for instance in cells["ota_stage1"].instances
                     if is_transistor(instance) and len(instance.nodes) == 4 and instance.nodes[1] in AFTER_CH2_GATES]
    if not prefixes:
        raise BenchError(f"no ota_stage1 transistor below {top} has its gate on {' or '.join(name.upper() for name in AFTER_CH2_GATES)}")
    for cell in AFTER_CH2_CELLS:
        paths = instance_paths(cells, top, cell, prefix)
        if not paths:
            raise BenchError(f"no {cell} below {top}")
        prefixes += paths
    return prefixes


def flicker_vectors(names, prefixes):
    """The 1/f noise vectors of ngspice's .noise that belong to `prefixes`; each prefix must have one."""
    chosen, found = [], set()
    for name in names:
        match = FLICKER_VECTOR.match(name)
        if not match:
            continue
        for prefix in prefixes:
            if match.group(1).startswith(prefix + "."):
                chosen.append(name)
                found.add(prefix)
                break
    if missing := [prefix for prefix in prefixes if prefix not in found]:
        raise BenchError(f"no 1/f noise vector for {len(missing)} of the devices after CH2, first {missing[0]}")
    return chosen


def flicker_power(freq, output, gain, band=FLICKER_BAND):
    """Input-referred power in `band` of the output densities `output` (V/rtHz, one row each), through `gain`."""
    freq = np.asarray(freq, dtype=float)
    output = np.atleast_2d(np.asarray(output, dtype=float))
    gain = np.asarray(gain, dtype=float)
    low, high = band
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if inside.sum() < 2 or not np.isclose(freq[inside][0], low) or not np.isclose(freq[inside][-1], high):
        raise BenchError(f"the noise sweep does not cover {low:g} to {high:g} Hz")
    if np.any(gain[inside] <= 0) or not np.all(np.isfinite(output[:, inside])):
        raise BenchError("the noise gain or a density is not usable")
    density = (output[:, inside] ** 2).sum(axis=0) / gain[inside] ** 2
    # A 1/f spectrum is a constant S*f on a log axis, so this is exact for it.
    spread = np.log(freq[inside])
    product = density * freq[inside]
    return float(np.sum((product[1:] + product[:-1]) / 2 * np.diff(spread)))


def flicker_density(power, band=FLICKER_BAND):
    """Density at 100 Hz of the 1/f spectrum that carries `power` over `band`."""
    return math.sqrt(power / (100 * math.log(band[1] / band[0])))


def read_raw(path):
    """{name: values} of an ngspice ASCII raw file holding one real plot."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            header[line] = index
        elif ":" in line and "Variables:" not in header:
            key, value = line.split(":", 1)
            header[key] = value.strip()
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start, values = header["Variables:"], header["Values:"]
    except (KeyError, ValueError):
        raise BenchError(f"{path}: not an ngspice raw file") from None
    if header.get("Flags") != "real" or values != start + count + 1:
        raise BenchError(f"{path}: expected {count} real variables")
    names = [line.split("\t")[2] for line in lines[start + 1:values] if line.count("\t") >= 3]
    numbers = []
    for line in lines[values + 1:]:
        fields = line.split()
        if fields:
            try:
                numbers.append(float(fields[-1]))
            except ValueError:
                raise BenchError(f"{path}: not a number in '{line.strip()}'") from None
    if len(names) != count or len(numbers) != count * points:
        raise BenchError(f"{path}: {len(numbers)} values for {count} variables of {points} points")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


# Chopper ripple

def rising_edges(time, clock, level, period):
    """Times where `clock` rises through `level`, checked to be `period` apart."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    index = np.flatnonzero((clock[:-1] < level) & (clock[1:] >= level))
    if len(index) < 2:
        raise BenchError("the clock has fewer than two rising edges")
    edges = time[index] + (level - clock[index]) * (time[index + 1] - time[index]) / (clock[index + 1] - clock[index])
    if np.any(np.abs(np.diff(edges) - period) > 1e-3 * period):
        raise BenchError(f"the clock's rising edges are not {period:g} s apart")
    return edges


def _segment_integrals(time, value, omega):
    """Integral of the piecewise-linear `value` times exp(-j omega t) over each segment."""
    start, end = time[:-1], time[1:]
    width = end - start
    slope = np.divide(np.diff(value), width, out=np.zeros_like(width), where=width > 0)
    first, last = np.exp(-1j * omega * start), np.exp(-1j * omega * end)
    return value[:-1] * 1j * (last - first) / omega + slope * (1j * width * last / omega + (last - first) / omega ** 2)


def ripple_harmonics(time, value, start, period, count, harmonics=HARMONICS):
    """(amplitudes, phases) of harmonics 1.. of `value` over `count` periods from the rising edge `start`.

    The waveform is sum(a * cos(h * 2 pi (t - edge) / period + p)), as the model adds it.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    end = start + count * period
    if start < time[0] or end > time[-1]:
        raise BenchError(f"the ripple window {start:.6g}..{end:.6g} lies outside the record")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    wave = np.interp(grid, time, value)
    amplitudes, phases = [], []
    for harmonic in range(1, harmonics + 1):
        omega = 2 * math.pi * harmonic / period
        coefficient = 2 / (end - start) * np.sum(_segment_integrals(grid - start, wave, omega))
        amplitudes.append(float(abs(coefficient)))
        phases.append(float(np.angle(coefficient)))
    return amplitudes, phases


def ripple_peak_to_peak(amplitudes, phases, points=2000):
    phase = np.linspace(0, 2 * math.pi, points, endpoint=False)
    wave = sum(a * np.cos(h * phase + p) for h, (a, p) in enumerate(zip(amplitudes, phases), 1))
    return float(wave.max() - wave.min())


# Decks

def deck(title, header, netlist, lines, control, conditions=()):
    text = [
        f"* magpie model: {title}",
        f'.include "{header}"',
        *conditions,
        *([f'.include "{netlist}"'] if netlist else []),
        *lines,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


def fixture(path, until=".control"):
    """The lines of a bench deck after its title line, up to `until`, with $ROOT filled in."""
    lines = (ROOT / path).read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    return lines[:lines.index(until)] if until else lines


def figures(log, names):
    """The echoed figures `names` of a checked log."""
    found = dict(FIGURE.findall(Path(log).read_text(errors="replace")))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise BenchError(f"{log}: no number for {name}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{log}: {name} is {values[name]}")
    return values


def wire_estimate(node):
    """The wire load on `node` in spice/magpie_ccia.spice, F."""
    text = (ROOT / "spice/magpie_ccia.spice").read_text().lower()
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("cwire") and node in fields[1:3]:
            total += spice_number(fields[3])
    if not total:
        raise BenchError(f"spice/magpie_ccia.spice has no wire estimate on {node.upper()}")
    return total


# Block simulations

def run(folder, name, text, temperature, analyses):
    trim.simulate(folder, name, text, temperature, analyses)
    return folder / f"{name}.log"


def unit_capacitance(folder, header, network, temperature):
    lines = [f"xunit top 0 {UNIT} w={network.width:g} l={network.length:g}", "vtop top 0 0"]
    control = ["op", "let cu = @c.xunit.c1[capacitance]", 'echo "cu = $&cu"']
    log = run(folder, "unit", deck("one unit", header, None, lines, control), temperature, 1)
    return figures(log, ["cu"])["cu"]


def ota_figures(folder, header, netlist, temperature):
    """(DC open-loop gain, capacitance of each virtual ground) of the OTA with bias and input_bias."""
    lines = fixture("benches/ota.sp") + ["xinb vgp vgn vcmi vdd 0 clk clkb input_bias"]
    control = ["ac dec 10 0.1 10k", "let vd = v(voutp) - v(voutn)", "wrdata ota_ac.txt vd i(vin_p) i(vin_n)"]
    run(folder, "ota", deck("OTA input", header, netlist, lines, control), temperature, 1)
    freq, waves = read_wrdata(folder / "ota_ac.txt", ["vd", "ip", "in"], end=10e3, complex_values=True)

    # The fixture's return has its corner near 1 nHz, but the OTA's own dominant pole sits
    # near 7 Hz, so the DC gain is read at 0.1 Hz.
    if not (np.isclose(freq[0], 0.1) and np.isclose(freq[-1], 10e3)):
        raise BenchError("the OTA sweep does not run from 0.1 Hz to 10 kHz")
    omega = 2 * math.pi * freq[-1]
    # each input is driven with 0.5 V, in opposite phases
    sides = [-waves["ip"][-1].imag / (omega * 0.5), -waves["in"][-1].imag / (omega * -0.5)]
    return float(abs(waves["vd"][0])), sides


def switch_settling(folder, header, netlist, temperature):
    """The chopper settling loss of benches/switches.sp, a fraction."""
    lines = ["* magpie model: chopper settling", f'.include "{header}"', f'.include "{netlist}"', *fixture("benches/switches.sp", None)]
    log = run(folder, "switches", "\n".join(lines) + "\n", temperature, 3)
    return figures(log, ["settle_error_pct"])["settle_error_pct"] / 100


def held_figures(folder, header, netlist, temperature):
    """(bandwidth, noise floor at 100 kHz, {name: density} of the noise vectors, noise frequencies, noise gain)."""
    lines = [*(f'.include "{ROOT / source}"' for source in SOURCES), f'.include "{ROOT / "benches/held.spi"}"']
    control = [
        "ac dec 20 100 10meg",
        "let vd = v(voutp) - v(voutn)",
        "wrdata held_ac.txt vd",
        "noise v(voutp,voutn) vsigp dec 10 10 100k 1",
        "setplot noise1",
        "set filetype=ascii",
        "write held_noise.raw",
    ]
    for name in ("held_ac.txt", "held_noise.raw"):
        (folder / name).unlink(missing_ok=True)
    run(folder, "held", deck("held phase", header, netlist, lines, control), temperature, 2)
    freq, waves = read_wrdata(folder / "held_ac.txt", ["vd"], end=10e6, complex_values=True)
    noise = read_raw(folder / "held_noise.raw")
    try:
        spectrum, output, referred = noise["frequency"], noise["onoise_spectrum"], noise["inoise_spectrum"]
    except KeyError:
        raise BenchError("held_noise.raw holds no noise spectrum") from None
    if not np.isclose(spectrum[-1], 100e3):
        raise BenchError("the noise sweep does not end at 100 kHz")
    return bandwidth(freq, waves["vd"]), float(referred[-1]), noise, spectrum, output / referred


def chopping_figures(folder, header, netlist, temperature, vdd):
    """(mean VOUTP - VOUTN, mean output CM, ripple amplitudes, ripple phases), balanced bridge at mid-code."""
    lines = [*(f'.include "{ROOT / source}"' for source in SOURCES), f'.include "{ROOT / "benches/bridge.spi"}"']
    control = ["save voutp voutn clk", f"tran 100n {CHOP_STOP:g} 0 100n", "wrdata chopping.txt v(voutp) v(voutn) v(clk)"]
    (folder / "chopping.txt").unlink(missing_ok=True)
    run(folder, "chopping", deck("chopping", header, netlist, lines, control), temperature, 1)
    time, waves = read_wrdata(folder / "chopping.txt", ["voutp", "voutn", "clk"], end=CHOP_STOP)
    output = waves["voutp"] - waves["voutn"]
    common = (waves["voutp"] + waves["voutn"]) / 2
    mean = period_mean(time, output, PERIOD, CHOP_PERIODS, end=CHOP_STOP)
    vcm = period_mean(time, common, PERIOD, CHOP_PERIODS, end=CHOP_STOP)

    # the latest rising edge of CLK that leaves whole periods before the end
    edges = rising_edges(time, waves["clk"], vdd / 2, PERIOD)
    start = edges[edges + CHOP_PERIODS * PERIOD <= time[-1]]
    if not len(start):
        raise BenchError("no rising edge of CLK leaves 50 periods in the record")
    amplitudes, phases = ripple_harmonics(time, output, start[-1], PERIOD, CHOP_PERIODS)
    return mean, vcm, amplitudes, phases


# The model at the transistors' code

def model_parameters(network, unit, cp, a0, settle, bw, vos, vcm, amplitudes, phases, floor, flicker):
    values = {"cp": cp, "a0": a0, "settle": settle, "bw": bw, "vos": vos, "vcm": vcm,
              "en_floor": floor, "en_flicker": flicker, "seed": 1, "step": 10e-9}
    for side, units in network.sides.items():
        values[f"cfix_{side}"] = units.fixed * unit
        values[f"cfb_{side}"] = units.feedback * unit
        for bit, count in enumerate(units.bits):
            values[f"cbit{bit}_{side}"] = count * unit
    for harmonic, (amplitude, phase) in enumerate(zip(amplitudes, phases), 1):
        values[f"ripple_a{harmonic}"] = amplitude
        values[f"ripple_p{harmonic}"] = phase
    return Parameters(**values)


def code_steps_pct(gains):
    """Gain step from each code to the next, in percent of the lower one."""
    gains = np.asarray(gains, dtype=float)
    if len(gains) < 2 or np.any(gains <= 0):
        raise BenchError("need two or more positive gains")
    return (gains[1:] / gains[:-1] - 1) * 100


def main():
    folder = Path(trim.setting("SIGNOFF_DIR"))
    corner = trim.setting("SIGNOFF_CORNER")
    header, netlist = trim.setting("SIGNOFF_HEADER"), trim.setting("SIGNOFF_NETLIST")
    temperature, vdd = float(trim.setting("SIGNOFF_TEMP")), float(trim.setting("SIGNOFF_VDD"))
    text = Path(netlist).read_text(errors="replace")
    network = count_units(text)
    cells = subcircuits("\n".join([text, *((ROOT / source).read_text() for source in SOURCES)]))
    devices = after_ch2(cells)

    # Capacitances: the unit, and each virtual ground besides the network. cp holds the OTA
    # input (pair gates and stage-1 wiring), input_bias and the macro's wire estimate.
    unit = unit_capacitance(folder, header, network, temperature)
    a0, grounds = ota_figures(folder, header, netlist, temperature)
    cp = float(np.mean([grounds[0] + wire_estimate("vgp"), grounds[1] + wire_estimate("vgn")]))

    settle = switch_settling(folder, header, netlist, temperature)

    # Held phase: bandwidth, chopped floor and the 1/f noise that chopping leaves
    bw, floor, noise, spectrum, noise_gain = held_figures(folder, header, netlist, temperature)
    chosen = flicker_vectors(noise, devices)
    power = flicker_power(spectrum, [noise[name] for name in chosen], noise_gain)

    code, mid_gain, trimmed_gain = trim.trim_at_27c(folder, header, netlist)
    mean, vcm, amplitudes, phases = chopping_figures(folder, header, netlist, temperature, vdd)

    parameters = model_parameters(network, unit, cp, a0, settle, bw, mean / mid_gain, vcm, amplitudes, phases,
                                  floor, flicker_density(power))
    parameters.write(folder / "model_params.txt")

    # The model is compiled with this run's figures in the run folder's own parameter file, which
    # is found ahead of the committed one. ngspice's transient has no device noise, so the
    # model's two noise figures are overridden to zero.
    model = compile_model(folder, parameters, corner, quiet=True,
                          generator=f"Generated by benches/model.py from this run's block simulations at {corner}")
    model_gain = trim_gain(model, code, folder / "model")
    steps = code_steps_pct(gain_by_code(model, folder / "model"))

    print(f"trim_code = {code}")
    print(f"gain_transistors = {trimmed_gain:.6f}")
    print(f"gain_model = {model_gain:.6f}")
    print(f"gain_match_pct = {abs(model_gain / trimmed_gain - 1) * 100:.4f}")
    print(f"trim_step_max_pct = {steps.max():.4f}")
    print(f"trim_step_min_pct = {steps.min():.4f}")
    print(f"gain_mid = {mid_gain:.6f}")
    print(f"units_fixed = {network.sides['p'].fixed}")
    print(f"units_feedback = {network.sides['p'].feedback}")
    print(f"cu_ff = {unit * 1e15:.4f}")
    print(f"cp_ff = {cp * 1e15:.2f}")
    print(f"a0_db = {20 * math.log10(a0):.3f}")
    print(f"settle_pct = {settle * 100:.4f}")
    print(f"bw_khz = {bw / 1e3:.4g}")
    print(f"en_floor_nv = {floor * 1e9:.4g}")
    print(f"en_flicker_nv = {flicker_density(power) * 1e9:.4g}")
    print(f"vn_flicker_uv = {math.sqrt(power) * 1e6:.4g}")
    print(f"vos_uv = {mean / mid_gain * 1e6:.4g}")
    print(f"vcm_mv = {vcm * 1e3:.2f}")
    print(f"ripple_mv = {ripple_peak_to_peak(amplitudes, phases) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        sys.exit(f"model: {error}")
