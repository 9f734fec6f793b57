"""Vitane record reader"""

import csv
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+\w+=.*)?$")
FAILURES = re.compile(r"timestep too small|^error|\berror:|simulation interrupted|aborted", re.I)


class RecordError(Exception):
    pass


def read_figures(text):
    """Figures printed as 'name = number', and the first line that shows a failure."""
    figures, failure = {}, None
    for line in text.splitlines():
        line = line.strip()
        if failure is None and FAILURES.search(line):
            failure = line
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            failure = failure or f"{name} printed '{value}', not a number"
            continue
        figures[name] = float(value)
    return figures, failure


def read_run(folder):
    """One run folder of signoff sim: its figures and its status."""
    log = folder / "run.log"
    if not log.is_file():
        return {}, "failed: no run.log"
    figures, failure = read_figures(log.read_text(errors="replace"))
    post = folder / "post.log"
    if post.is_file():
        more, post_failure = read_figures(post.read_text(errors="replace"))
        figures |= more
        failure = failure or post_failure
    if failure:
        return figures, f"failed: {failure}"
    if not figures:
        return figures, "failed: no figures printed"
    return figures, "ok"


def collect(runs, bench):
    """Every run of one bench under a signoff sim output folder, in name order."""
    base = Path(runs) / "spec" / bench
    if not base.is_dir():
        raise RecordError(f"{base} does not exist, so there are no runs to record")
    folders = sorted((path for path in base.iterdir() if path.is_dir()), key=_natural)
    if not folders:
        raise RecordError(f"{base} holds no runs")
    return [(folder.name, *read_run(folder)) for folder in folders]


def _natural(path):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)]


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table or "run" not in table[0] or "status" not in table[0]:
        raise RecordError(f"{path} is not a record table (no run and status columns)")
    return table
