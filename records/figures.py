"""Figures printed by the runs of a `signoff sim` output folder."""
import math
import re
import subprocess
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(Exception):
    pass


def figures(log):
    """{name: value} of every 'name = number' line of one run log; the last one wins."""
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"{log}: no such log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"{log}: '{line.strip()}' is not a number") from None
    return found


def runs(folder, bench, log="run.log"):
    """{run name: figures} for every run of `bench`, for example {'tt_sample_3': {...}}.

    A deck's run writes run.log and a command bench's command.log.
    """
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise RecordError(f"{base}: no runs of {bench}")
    found = {run.name: figures(run / log) for run in sorted(base.iterdir()) if run.is_dir()}
    if not found:
        raise RecordError(f"{base}: no runs of {bench}")
    return found


def sample_number(run):
    """3 for 'tt_sample_3'."""
    match = re.search(r"_sample_(\d+)$", run)
    if not match:
        raise RecordError(f"{run}: not a sample run")
    return int(match[1])


def tree():
    """The commit that a run was made on, marked when the work tree had changes.

    The records themselves (records/*.md) and the pictures of doc/ are left out: a target
    that writes a picture and then a record, or two records, would otherwise mark the later
    one as made on a changed tree, and no record or picture enters a run."""
    root = Path(__file__).resolve().parent.parent
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0:
        raise RecordError("not in a git work tree")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                             "--", ".", ":(exclude)records/*.md", ":(exclude)doc/*.png"], cwd=root,
                            capture_output=True, text=True)
    changed = " with uncommitted changes" if status.stdout.strip() else ""
    return f"commit {commit.stdout.strip()}{changed}"


def run_date():
    """UTC date and time as `date -u` prints it."""
    done = subprocess.run(["date", "-u"], capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError("date -u failed")
    return done.stdout.strip()


def views(netlist):
    """{cell: 'extracted' or 'schematic'} from the cell headers of a run's cells.spice."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RecordError(f"{netlist}: no such netlist")
    lines = netlist.read_text(errors="replace").splitlines()
    found = {}
    for before, line in zip([""] + lines, lines):
        if match := re.match(r"^\.subckt (\S+)", line, re.I):
            found[match[1]] = "extracted" if "extracted" in before else "schematic"
    if not found:
        raise RecordError(f"{netlist}: no cells")
    return found


def source(netlist):
    """'ota_stage1 extracted, the rest schematic' or 'schematic' for the cells of one run."""
    cells = views(netlist)
    extracted = sorted(cell for cell, view in cells.items() if view == "extracted")
    if not extracted:
        return "schematic"
    if len(extracted) == len(cells):
        return "extracted"
    return f"{', '.join(extracted)} extracted, the rest schematic"


def mean_sigma(values):
    """Mean and sample standard deviation of two values or more."""
    if len(values) < 2:
        raise RecordError(f"{len(values)} values, at least 2 needed")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def rows_and_corners(configs):
    """{row name: row} and {corner name: corner} of the configurations, paths from the project root."""
    root = Path(__file__).resolve().parent.parent
    rows, corners = {}, {}
    for config in configs:
        table = tomllib.loads((root / config).read_text())
        rows.update({row["name"]: row for row in table.get("spec", [])})
        corners.update({corner["name"]: corner for corner in table.get("corner", [])})
    return rows, corners


def describe(corner):
    """'ss, 1.71 V, -40 C, passives high' for one corner."""
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, passives {corner.get('res', 'typical')}"
