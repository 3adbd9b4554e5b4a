#!/usr/bin/env python3
"""Figures for the datasheet and the README, drawn from the runs of make datasheet-runs and make demo."""
import argparse
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "records"))

from figures import source, tree  # noqa: E402
from magpie.waves import period_mean, read_wrdata  # noqa: E402

PERIOD = 10e-6
SIZE = (8, 4.5)
DPI = 100


def caption(run, command):
    """Where a figure comes from: the views simulated and the run that made it."""
    return f"{source(Path(run) / 'cells.spice')}, {command}, {tree()}"


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def read_gains(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path}: no gains")
    return [int(row["code"]) for row in rows], [float(row["gain"]) for row in rows]


def gain_code(args):
    codes, gains = read_gains(args.csv)
    if args.model:
        figure, (axes, difference) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    else:
        figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, gains, "o-", label="transistors")
    if args.model:
        modelled = dict(zip(*read_gains(args.model)))
        axes.plot(list(modelled), list(modelled.values()), "s--", label="model")

        # the model against the transistors at the codes that both have
        shared = [code for code in codes if code in modelled]
        difference.plot(shared, [(modelled[code] / gain - 1) * 100 for code, gain in zip(codes, gains) if code in modelled],
                        "o-")
        difference.set_ylabel("model - transistors (%)", fontsize=8)
        difference.ticklabel_format(axis="y", useOffset=False)
        difference.grid(True, alpha=0.3)
        difference.set_xlabel("TRIM code")
    else:
        axes.set_xlabel("TRIM code")
    axes.axhline(50, color="grey", linewidth=0.8)
    axes.set_ylabel("gain (V/V)")
    model = f", model from {Path(args.model).name}" if args.model else ""
    title = textwrap.fill(caption(args.run, args.command) + model, 120)
    axes.set_title("Gain against trim code, tt, no mismatch\n" + title, fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, args.out)


def noise(args):
    frequency, waves = read_wrdata(Path(args.run) / "noise_spectrum.txt", ["vn_in_nv"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, waves["vn_in_nv"])
    axes.axhline(20, color="grey", linewidth=0.8, linestyle="--", label="20 nV/rtHz, the limit at 100 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Held-phase input noise, .noise estimate, tt\n" + caption(args.run, args.command), fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, args.out)


def outputs_with_means(axes, time, waves):
    """Both outputs, and the mean of each over every whole chopper period."""
    count = int(np.floor((time[-1] - time[0]) / PERIOD + 1e-6))
    ends = time[0] + PERIOD * np.arange(1, count + 1)
    for name in ("voutp", "voutn"):
        means = [period_mean(time, waves[name], PERIOD, 1, end=end) for end in ends]
        line, = axes.plot(time * 1e6, waves[name], linewidth=0.6, label=name.upper())
        axes.step((ends - PERIOD) * 1e6, means, where="post", color=line.get_color(), linewidth=1.6,
                  label=f"{name.upper()}, period mean")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)


def startup(args):
    time, waves = read_wrdata(Path(args.run) / "startup.txt", ["voutp", "voutn", "vgp", "vgn"])
    figure, (whole, start) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    outputs_with_means(whole, time, waves)
    outputs_with_means(start, time, waves)
    start.set_xlim(0, 120)
    start.get_legend().remove()
    start.set_title("first 120 us", fontsize=9)
    figure.suptitle("Start-up, VDD from 0 in 10 us, +10 mV then -10 mV from 1300 us, tt\n"
                    + caption(args.run, args.command), fontsize=9)
    save(figure, args.out)


def demo(args):
    time, waves = read_wrdata(Path(args.run) / "fullscale.txt", ["voutp", "voutn"])
    figure, axes = plt.subplots(figsize=SIZE)
    outputs_with_means(axes, time, waves)
    axes.set_title("Fullscale bench, +10 mV from 20 us and -10 mV from 320 us, tt\n" + caption(args.run, args.command),
                   fontsize=9)
    save(figure, args.out)


def example(args):
    time, waves = read_wrdata(Path(args.run) / "example.txt", ["voutp", "voutn"])
    figure, axes = plt.subplots(figsize=SIZE)
    outputs_with_means(axes, time, waves)
    title = f"{source(args.netlist)}, {args.command}, {tree()}"
    axes.set_title("Example deck, power-up, +10 mV from the start and -10 mV from 800 us, tt\n" + title, fontsize=9)
    save(figure, args.out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="figure", required=True)
    for name, draw in (("gain_code", gain_code), ("noise", noise), ("startup", startup), ("demo", demo),
                       ("example", example)):
        command = commands.add_parser(name)
        command.add_argument("run", help="run folder that holds cells.spice, or example.txt for example")
        command.add_argument("command", help="the make target or command of the run")
        command.add_argument("out", help="PNG to write")
        if name == "gain_code":
            command.add_argument("csv", help="code,gain of the transistors")
            command.add_argument("--model", help="code,gain of the model")
        if name == "example":
            command.add_argument("netlist", help="the view that the example deck included")
        command.set_defaults(draw=draw)
    args = parser.parse_args()
    args.draw(args)


if __name__ == "__main__":
    main()
