"""The real-number model of magpie_ccia in Icarus: its parameters, runs and measurements."""

import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .gain import AVERAGE_PERIODS, CODES, FIRST_STEP, LEVELS, PERIOD, STEPS, WINDOW_ENDS, fit_gain
from .waves import MeasurementError, period_mean

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "magpie_ccia.sv", ROOT / "model" / "tb_magpie_ccia.sv")
TOP = "tb_magpie_ccia"
BITS = 5
HARMONICS = 9
PARAMETER_FILE = "magpie_ccia_params.svh"
COMMITTED = ROOT / "model" / PARAMETER_FILE
CORNER_NAME = re.compile(r"[a-z][a-z0-9_]*")
FIGURE_LINE = re.compile(r"  parameter (real|integer) ([A-Z][A-Z0-9_]*) = (.+),")
CHOICE = re.compile(r'CORNER == "([a-z][a-z0-9_]*)" \? (\S+)')
KNOWN_LINE = re.compile(r"  localparam bit KNOWN_CORNER = (.+)")


@dataclasses.dataclass
class Parameters:
    """Every figure of the model, in SI units, named as its parameter in lower case. Side p is VGP, side n is VGN."""

    cfix_p: float
    cfix_n: float
    cbit0_p: float
    cbit1_p: float
    cbit2_p: float
    cbit3_p: float
    cbit4_p: float
    cbit0_n: float
    cbit1_n: float
    cbit2_n: float
    cbit3_n: float
    cbit4_n: float
    cfb_p: float
    cfb_n: float
    cp: float
    a0: float
    settle: float
    bw: float
    vos: float
    vcm: float
    ripple_a1: float
    ripple_a2: float
    ripple_a3: float
    ripple_a4: float
    ripple_a5: float
    ripple_a6: float
    ripple_a7: float
    ripple_a8: float
    ripple_a9: float
    ripple_p1: float
    ripple_p2: float
    ripple_p3: float
    ripple_p4: float
    ripple_p5: float
    ripple_p6: float
    ripple_p7: float
    ripple_p8: float
    ripple_p9: float
    en_floor: float
    en_flicker: float
    seed: int
    step: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "seed":
                if isinstance(value, bool) or int(value) != value:
                    raise MeasurementError(f"seed {value} is not an integer")
                self.seed = int(value)
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"{field.name} = {value!r} is not a finite number")
        if not (self.step > 0 and self.bw > 0 and self.a0 > 0 and self.cfb_p > 0 and self.cfb_n > 0):
            raise MeasurementError("step, bw, a0, cfb_p and cfb_n must be positive")

    @classmethod
    def names(cls):
        return [field.name for field in dataclasses.fields(cls)]

    def write(self, path):
        Path(path).write_text("".join(f"{name} {getattr(self, name)!r}\n" for name in self.names()))

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        values = {}
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: expected 'name value', got '{line.strip()}'")
            name, text = fields
            if name not in cls.names():
                raise MeasurementError(f"{path}:{number}: unknown parameter {name}")
            if name in values:
                raise MeasurementError(f"{path}:{number}: {name} given twice")
            try:
                values[name] = int(text) if name == "seed" else float(text)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {name} = '{text}' is not a number") from None
        if missing := [name for name in cls.names() if name not in values]:
            raise MeasurementError(f"{path}: no {', '.join(missing)}")
        return cls(**values)

    def side_gain(self, side, code):
        """The model's gain of one side ('p' or 'n') at `code`, as magpie_ccia.sv computes it."""
        bits = [getattr(self, f"cbit{bit}_{side}") for bit in range(BITS)]
        fixed, feedback = getattr(self, f"cfix_{side}"), getattr(self, f"cfb_{side}")
        beta = feedback / (fixed + sum(bits) + feedback + self.cp)
        selected = fixed + sum(value for bit, value in enumerate(bits) if code >> bit & 1)
        return selected / feedback * (1 - 1 / (self.a0 * beta) - self.settle)

    def gain(self, code):
        return (self.side_gain("p", code) + self.side_gain("n", code)) / 2


# Parameter files

def _value(name, value):
    return str(int(value)) if name == "seed" else repr(float(value))


def parameter_text(corners, generator):
    """The SystemVerilog parameter file of {corner: Parameters}, first corner as the default.

    `generator` is the first line's text, which says what wrote the file."""
    if not corners or any(not CORNER_NAME.fullmatch(corner) for corner in corners):
        raise MeasurementError(f"corner names {list(corners)}: need one or more, in lower case")
    if "\n" in generator:
        raise MeasurementError("the generator line must be a single line")
    default, *others = corners
    lines = [f"// {generator}"]
    for name in Parameters.names():
        values = {corner: _value(name, getattr(figures, name)) for corner, figures in corners.items()}
        choices = [f'CORNER == "{corner}" ? {values[corner]} : ' for corner in others]
        text = values[default] if len(set(values.values())) == 1 else "".join(choices) + values[default]
        kind = "integer" if name == "seed" else "real"
        lines.append(f"  parameter {kind} {name.upper()} = {text},")
    lines.append("  localparam bit KNOWN_CORNER = " + " || ".join(f'CORNER == "{corner}"' for corner in corners))
    return "\n".join(lines) + "\n"


def write_parameter_file(path, corners, generator):
    Path(path).write_text(parameter_text(corners, generator))


def read_parameter_file(path):
    """(generator line, {corner: Parameters}) of a parameter file; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("// ") or len(lines[0]) < 4:
        raise MeasurementError(f"{path}:1: the first line must be a comment naming the generator")
    known = KNOWN_LINE.fullmatch(lines[-1]) if len(lines) > 1 else None
    corners = re.findall(r'CORNER == "([a-z][a-z0-9_]*)"', known[1]) if known else []
    if not known or known[1] != " || ".join(f'CORNER == "{corner}"' for corner in corners) or not corners:
        raise MeasurementError(f"{path}:{len(lines)}: the last line must be the KNOWN_CORNER list")
    if len(set(corners)) != len(corners):
        raise MeasurementError(f"{path}:{len(lines)}: a corner is named twice")

    values = {corner: {} for corner in corners}
    for number, line in enumerate(lines[1:-1], 2):
        match = FIGURE_LINE.fullmatch(line)
        name = match[2].lower() if match else None
        if not match or name not in Parameters.names() or match[1] != ("integer" if name == "seed" else "real"):
            raise MeasurementError(f"{path}:{number}: not a figure of the model: '{line.strip()}'")
        if name in values[corners[0]]:
            raise MeasurementError(f"{path}:{number}: {match[2]} given twice")
        *choices, default = match[3].split(" : ")
        chosen = dict(CHOICE.fullmatch(choice).groups() if CHOICE.fullmatch(choice) else (None, choice)
                      for choice in choices)
        rest = [corner for corner in corners if corner not in chosen]
        if None in chosen or len(chosen) != len(choices) or len(rest) != (len(corners) if not choices else 1):
            raise MeasurementError(f"{path}:{number}: {match[2]} does not give one value for each of {', '.join(corners)}")
        for corner in corners:
            text = chosen.get(corner, default)
            try:
                values[corner][name] = int(text) if name == "seed" else float(text)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {match[2]} = '{text}' is not a number") from None
    if missing := [name.upper() for name in Parameters.names() if name not in values[corners[0]]]:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return lines[0][3:], {corner: Parameters(**figures) for corner, figures in values.items()}


# Compiling and running

@dataclasses.dataclass(frozen=True)
class Model:
    """A compiled testbench and model, and the figures it was compiled with."""

    vvp: Path
    parameters: Parameters
    corner: str


def compile_model(folder, parameters, corner="tt", quiet=False, generator="Generated by magpie/model.py for runs of the model"):
    """The testbench and model in folder/model.vvp, with `parameters` at `corner`.

    The figures go to folder/magpie_ccia_params.svh, a file of one corner that is found ahead
    of the committed one. `quiet` turns the noise off by overriding its two figures. The vvp is
    compiled again only when the figures or a source changed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / PARAMETER_FILE
    text = parameter_text({corner: parameters}, generator)
    vvp = folder / "model.vvp"
    options = ["-DQUIET"] if quiet else []
    command_file = folder / "model.cmd"
    command_text = " ".join(options) + "\n"
    newest = max(source.stat().st_mtime for source in SOURCES)
    model = Model(vvp, quiet_parameters(parameters) if quiet else parameters, corner)
    if (vvp.is_file() and header.is_file() and header.read_text() == text and command_file.is_file()
            and command_file.read_text() == command_text and vvp.stat().st_mtime >= max(newest, header.stat().st_mtime)):
        return model
    vvp.unlink(missing_ok=True)
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise MeasurementError("iverilog is not on PATH")
    header.write_text(text)
    command_file.write_text(command_text)
    # Icarus looks for an include in the working folder first, so it runs in the run's own.
    done = subprocess.run([iverilog, "-g2012", "-s", TOP, f'-P{TOP}.CORNER="{corner}"', *options,
                           "-I", str(folder.resolve()), "-I", str(ROOT / "model"), "-o", str(vvp.resolve()),
                           *map(str, SOURCES)], capture_output=True, text=True, cwd=folder)
    if done.returncode or not vvp.is_file():
        vvp.unlink(missing_ok=True)
        message = (done.stderr or done.stdout).strip().splitlines()
        raise MeasurementError(f"iverilog failed: {message[0] if message else f'exit {done.returncode}'}")
    return model


def quiet_parameters(parameters):
    return dataclasses.replace(parameters, en_floor=0.0, en_flicker=0.0)


def _runtime(vvp):
    """The vvp named in the compiled file's first line, so runs use the compiler's own runtime."""
    with open(vvp, errors="replace") as stream:
        first = stream.readline()
    if not first.startswith("#!"):
        raise MeasurementError(f"{vvp}: not a compiled Icarus model")
    runtime = first[2:].strip()
    if not Path(runtime).is_file():
        raise MeasurementError(f"{vvp}: its runtime {runtime} is missing")
    return runtime


def run_model(model, code, stimulus, stop, folder, name, write_every=1, options=()):
    """(time, voutp, voutn) of one run from 0 to `stop`.

    `stimulus` is a list of (time, vdiff) steps, each held until the next. `options`
    are extra plusargs of the testbench, for example '+swap_clock'.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if int(code) != code or not 0 <= code < CODES:
        raise MeasurementError(f"code {code} is not one of 0..{CODES - 1}")
    if not (stop > 0 and int(write_every) == write_every and write_every >= 1):
        raise MeasurementError(f"stop {stop} and write_every {write_every}: need a positive stop and a whole write_every")
    times = [float(at) for at, _ in stimulus]
    if not stimulus or any(later < earlier for earlier, later in zip(times, times[1:])) or times[0] < 0:
        raise MeasurementError("the stimulus must start at or after 0 and run forwards")

    source = folder / f"{name}_stimulus.txt"
    source.write_text("".join(f"{float(at)!r} {float(vdiff)!r}\n" for at, vdiff in stimulus))
    out = folder / f"{name}.txt"
    out.unlink(missing_ok=True)
    command = [_runtime(model.vvp), "-n", str(model.vvp), f"+code={int(code)}", f"+stimulus={source}",
               f"+stop={float(stop)!r}", f"+out={out}", f"+write_every={int(write_every)}", *options]
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or "FATAL" in text or "ERROR" in text:
        lines = [line for line in text.splitlines() if "FATAL" in line or "ERROR" in line] or [f"exit {done.returncode}"]
        raise MeasurementError(f"{log}: {lines[0].strip()}")

    if not out.is_file():
        raise MeasurementError(f"{out}: the model wrote no record")
    values = np.fromfile(out, sep=" ")
    expected = int(round(stop / model.parameters.step)) // int(write_every) + 1
    if len(values) != 3 * expected:
        raise MeasurementError(f"{out}: {len(values)} numbers, expected {expected} lines of three")
    table = values.reshape(-1, 3)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{out}: non-finite values or time not rising")
    return table[:, 0], table[:, 1], table[:, 2]


def _level_gain(model, code, folder, name, steps, ends):
    """Gain fitted to the output means over the last AVERAGE_PERIODS before each of `ends`."""
    stimulus = [(0.0, 0.0), *zip(steps, LEVELS)]
    time, voutp, voutn = run_model(model, code, stimulus, ends[-1], folder, name)
    means = [period_mean(time, voutp - voutn, PERIOD, AVERAGE_PERIODS, end=end) for end in ends]
    return fit_gain(LEVELS, means)


def trim_gain(model, code, folder):
    """The trim procedure's gain measurement at `code`, with the trim bench's own timing."""
    return _level_gain(model, code, folder, f"trim_code{code}", STEPS, WINDOW_ENDS)


def gain_by_code(model, folder):
    """Settled gain at every code: each level is held for 20 time constants, then averaged."""
    settle_periods = math.ceil(20 / (2 * math.pi * model.parameters.bw) / PERIOD)
    span = (settle_periods + AVERAGE_PERIODS) * PERIOD
    steps = [FIRST_STEP + index * span for index in range(len(LEVELS))]
    ends = [step + span for step in steps]
    return [_level_gain(model, code, folder, f"code{code}", steps, ends) for code in range(CODES)]


def noise_density(time, values, segment):
    """(frequency, one-sided density per rtHz) of an evenly sampled record.

    Segments of `segment` points, overlapped by half and Hann-windowed, are averaged.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and values must be 1-D arrays of equal length")
    if int(segment) != segment or segment < 16 or len(values) < segment:
        raise MeasurementError(f"segment of {segment} points: need at least 16 and no more than the {len(values)} points")
    interval = np.diff(time)
    if np.any(interval <= 0) or np.ptp(interval) > 1e-2 * interval.mean():
        raise MeasurementError("the record is not evenly sampled")
    segment = int(segment)
    interval = float(interval.mean())
    window = np.hanning(segment)
    starts = range(0, len(values) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    power *= 2 * interval / (np.sum(window ** 2) * len(starts))
    power[0] /= 2
    if segment % 2 == 0:
        power[-1] /= 2
    return np.fft.rfftfreq(segment, interval), np.sqrt(power)


def integrated(freq, density, low, high):
    """rms over low..high of a density, summing whole bins, with at least two bins in the band."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two bins between {low:g} and {high:g} Hz")
    return float(math.sqrt(np.sum(density[inside] ** 2) * (freq[1] - freq[0])))
