#!/usr/bin/env python3
"""Gain trim: find the code at 27 C and 1.8 V, then check it at the corner."""

import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from magpie import MeasurementError, choose_code, fit_gain, gain_error_pct, period_mean, read_wrdata  # noqa: E402
from magpie.gain import (AVERAGE_PERIODS, FIRST_STEP, LEVELS, MID_CODE, PERIOD, SETTLE_PERIODS, STEPS, STOP,  # noqa: E402,F401
                         WINDOW_ENDS)

NODES = ("voutp", "voutn", "xdut.vgp", "xdut.vgn")
VECTORS = " ".join(f"v({node})" for node in NODES)
# On the schematic with ota_stage1 extracted (signoff sim), a 500 ns step limit, against 100 ns,
# picks the same code on all fourteen runs (six corners and the eight locked seeds at tt) and
# reads every gain within 0.003%, in half the time (ss_hot: 68 s against 132 s). A code step
# is 0.4% and the residual row allows 0.25%; the clock edges still set the step around each edge.
TRAN = f"tran 20n {STOP:g} 0 500n"
SOURCES = ("spice/ota.spice", "spice/magpie_ccia.spice", "benches/bridge.spi")

ERRORS = re.compile(r"^[ \t]*(error|fatal)\b|error:|^trim: |command '\S+' failed|interrupted due to error|simulation\(s\) aborted|"
                    r"timestep too small|no such (command|vector)|unable to open|can't open|undefined parameter|"
                    r"too (few|many) parameters|^warning from checkvalid|ic on non-existent node|is not a valid .* line", re.I)


class BenchError(Exception):
    pass


def deck(title, header, netlist, code, conditions=(), after=()):
    """A transient deck with both input levels, saving only NODES."""
    lines = [
        f"* magpie trim: {title}",
        f'.include "{header}"',
        *conditions,
        f'.include "{netlist}"',
        *(f'.include "{ROOT / source}"' for source in SOURCES),
        f".param code={code} v1={LEVELS[0]:g} v2={LEVELS[1]:g} t1={STEPS[0]:g} t2={STEPS[1]:g}",
        f".save {VECTORS}",
        ".control",
        "set num_threads=1",
        TRAN,
        f"wrdata {title}.txt {VECTORS}",
        *after,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(record):
    """(gain, largest |mean VGP - VGN| of the two windows) of one wrdata record."""
    time, waves = read_wrdata(record, NODES, end=STOP)
    output = waves["voutp"] - waves["voutn"]
    ground = waves["xdut.vgp"] - waves["xdut.vgn"]
    means = [period_mean(time, output, PERIOD, AVERAGE_PERIODS, end=end) for end in WINDOW_ENDS]
    grounds = [period_mean(time, ground, PERIOD, AVERAGE_PERIODS, end=end) for end in WINDOW_ENDS]
    return fit_gain(LEVELS, means), max(map(abs, grounds))


def script(code):
    """An ngspice command script that sets the trim code of the loaded circuit."""
    return f"*ng_script\n.control\nalterparam code={code}\n.endc\n"


def check_log(log, temperature, analyses):
    text = log.read_text(errors="replace")
    if errors := [line.strip() for line in text.splitlines() if ERRORS.search(line)]:
        raise BenchError(f"{log}: {errors[0]}")
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(temperatures) != analyses or any(abs(value - temperature) > 1e-3 for value in temperatures):
        raise BenchError(f"{log}: ran at {temperatures or 'no'} C, expected {analyses} run(s) at {temperature:g} C")


def simulate(folder, name, text, temperature, analyses):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    check_log(log, temperature, analyses)
    if done.returncode:
        raise BenchError(f"{log}: ngspice exited with {done.returncode}")


def choose(record, destination):
    """Called by ngspice between the two trim runs."""
    gain, _ = measure(record)
    Path(destination).write_text(script(choose_code(gain, MID_CODE)))


def setting(name):
    if not os.environ.get(name):
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return os.environ[name]


def at_trim_conditions(temperature, supply):
    """True where a corner's own run would repeat the trim run at 27 C and 1.8 V."""
    return abs(temperature - 27.0) < 1e-9 and abs(supply - 1.8) < 1e-9


def trim_at_27c(folder, header, netlist):
    """(code, mid-code gain, trimmed gain) of the transistors trimmed at 27 C and 1.8 V."""
    # The code is chosen by a call out of the running ngspice, so the second
    # run keeps the mismatch sample of the first.
    for name in ("mid.txt", "choose.cir", "trimmed.txt"):
        (folder / name).unlink(missing_ok=True)
    callout = shlex.join([sys.executable, str(Path(__file__).resolve()), "choose", "mid.txt", "choose.cir"])
    trim = deck("mid", header, netlist, MID_CODE, (".temp 27", ".param vdd=1.8"),
                [f"shell {callout}", "source choose.cir", "reset", TRAN, f"wrdata trimmed.txt {VECTORS}"])
    simulate(folder, "trim", trim, 27.0, 2)
    mid_gain, _ = measure(folder / "mid.txt")
    code = choose_code(mid_gain, MID_CODE)
    if (folder / "choose.cir").read_text() != script(code):
        raise BenchError(f"the code chosen inside ngspice differs from {code}")
    trimmed_gain, _ = measure(folder / "trimmed.txt")
    return code, mid_gain, trimmed_gain


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    corner_temperature = float(setting("SIGNOFF_TEMP"))

    (folder / "corner.txt").unlink(missing_ok=True)
    code, mid_gain, trimmed_gain = trim_at_27c(folder, header, netlist)

    # Same code at the corner's own supply and temperature. At 27 C and 1.8 V that deck is
    # the trimmed run over again (the same header, seed and code), so its record stands in.
    if at_trim_conditions(corner_temperature, float(setting("SIGNOFF_VDD"))):
        corner_record = folder / "trimmed.txt"
    else:
        simulate(folder, "corner", deck("corner", header, netlist, code), corner_temperature, 1)
        corner_record = folder / "corner.txt"
    corner_gain, ground = measure(corner_record)

    print(f"trim_code = {code}")
    print(f"gain_mid = {mid_gain:.6f}")
    print(f"gain_trimmed = {trimmed_gain:.6f}")
    print(f"gain_corner = {corner_gain:.6f}")
    print(f"gain_error_trimmed_pct = {gain_error_pct(trimmed_gain):.4f}")
    print(f"gain_error_pct = {gain_error_pct(corner_gain):.4f}")
    print(f"vg_dc_mv = {ground * 1e3:.4f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["choose"]:
            choose(*sys.argv[2:4])
        else:
            main()
    except (BenchError, MeasurementError, OSError) as error:
        sys.exit(f"trim: {error}")
