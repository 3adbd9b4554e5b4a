#!/usr/bin/env python3
"""Type records/offset_spread.md from the runs of make offset-spread."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import RecordError, mean_sigma, runs, sample_number, tree  # noqa: E402

LIMIT = 60.0
TARGET_SIGMA = 15.0
SAMPLES = 200


def spread(folder):
    values = {}
    for run, found in runs(folder, "offset").items():
        if "offset_signed_uv" not in found:
            raise RecordError(f"{run}: no offset_signed_uv")
        values[sample_number(run)] = found["offset_signed_uv"]
    if sorted(values) != list(range(1, SAMPLES + 1)):
        raise RecordError(f"{folder}: {len(values)} offset runs, expected seeds 1 to {SAMPLES}")
    return [values[seed] for seed in sorted(values)]


def main(folder, split_folder, command, out):
    offsets = spread(folder)
    count = len(offsets)
    mean, sigma = mean_sigma(offsets)
    worst = max(offsets, key=abs)
    above = sum(abs(value) > LIMIT for value in offsets)
    verdict = "met" if sigma <= TARGET_SIGMA else "missed"

    lines = [
        "# Offset spread at tt",
        "",
        f"Typed by records/offset_spread.py from `{command}` on the {tree()}. The offset runs",
        "simulate the schematic with the extracted ota_stage1, as every bench of the macro does.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Seeds | {count} |",
        f"| Mean | {mean:.2f} uV |",
        f"| Sigma | {sigma:.2f} uV (target at most {TARGET_SIGMA:g} uV, {verdict}) |",
        f"| Worst | {worst:.2f} uV |",
        f"| Seeds above {LIMIT:g} uV | {above} |",
        f"| Limit over sigma | {LIMIT / sigma:.2f} |",
    ]

    split = runs(split_folder, "split")
    names = sorted({name for found in split.values() for name in found})
    if not names:
        raise RecordError(f"{split_folder}: the split runs print no figures")
    lines += ["", "## Split of the eight locked seeds", "",
              "Figures of the split bench at tt, on the schematic, because it reads devices by name.",
              "The schematic draws its own mismatch sample, so these seeds are not those of the offset",
              "runs above. static_uv is the seed's static unchopped offset at the input (half the",
              "difference of the held-phase operating points in phase A and phase B), and static_vg_uv",
              "the same at the virtual grounds. Each shift_GROUP_uv is the virtual-ground shift, in uV,",
              "for a 1 mV gate step on one device of that group with the choppers held. noise_gain is",
              "the factor from the virtual grounds to the input.", "",
              "| Seed | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for run in sorted(split, key=sample_number):
        found = split[run]
        cells = [f"{found[name]:.3g}" if name in found else "-" for name in names]
        lines.append(f"| {sample_number(run)} | " + " | ".join(cells) + " |")

    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: offset_spread.py OFFSET_RUNS SPLIT_RUNS 'command' OUT.md")
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        sys.exit(f"offset_spread: {error}")
