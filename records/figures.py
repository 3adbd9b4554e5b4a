"""Figures printed by the runs of a `signoff sim` output folder."""
import re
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


def runs(folder, bench):
    """{run name: figures} for every run of `bench`, for example {'tt_sample_3': {...}}."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise RecordError(f"{base}: no runs of {bench}")
    found = {run.name: figures(run / "run.log") for run in sorted(base.iterdir()) if run.is_dir()}
    if not found:
        raise RecordError(f"{base}: no runs of {bench}")
    return found


def sample_number(run):
    """3 for 'tt_sample_3'."""
    match = re.search(r"_sample_(\d+)$", run)
    if not match:
        raise RecordError(f"{run}: not a sample run")
    return int(match[1])
