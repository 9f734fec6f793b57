#!/usr/bin/env python3
"""Vitane recorded runs."""

import argparse
import csv
import math
import re
import sys
from datetime import datetime, timezone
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


def write_csv(path, rows, notes):
    names = []
    for _, figures, _ in rows:
        names += [name for name in figures if name not in names]
    with open(path, "w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(["run", "status", *names])
        for run, figures, status in rows:
            writer.writerow([run, status, *(_format(figures.get(name)) for name in names)])


def _format(value):
    return "" if value is None else f"{value:.6g}"


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table or "run" not in table[0] or "status" not in table[0]:
        raise RecordError(f"{path} is not a record table (no run and status columns)")
    return table


def trim_summary(table):
    """Step, range and monotonicity of the 32-code sweep, from vref_code_N of each run."""
    summaries = []
    for row in table:
        if row["status"] != "ok":
            summaries.append({"run": row["run"], "status": row["status"]})
            continue
        try:
            levels = [float(row[f"vref_code_{code}"]) for code in range(32)]
        except (KeyError, ValueError) as error:
            raise RecordError(f"run {row['run']} lacks a readable vref_code value ({error})") from None
        steps = [levels[code] - levels[code + 1] for code in range(31)]
        summaries.append({
            "run": row["run"],
            "status": "ok",
            "vref_code_16_v": levels[16],
            "range_up_mv": 1e3 * (levels[0] - levels[16]),
            "range_down_mv": 1e3 * (levels[31] - levels[16]),
            "step_mean_mv": 1e3 * (levels[0] - levels[31]) / 31,
            "step_min_mv": 1e3 * min(steps),
            "step_max_mv": 1e3 * max(steps),
            "monotonic": "yes" if min(steps) > 0 else "no",
        })
    return summaries


def spread(table, figure):
    """Count, mean and sample sigma of one figure over the runs that finished."""
    values, failed = [], 0
    for row in table:
        if row["status"] != "ok":
            failed += 1
            continue
        try:
            values.append(float(row[figure]))
        except (KeyError, ValueError):
            raise RecordError(f"run {row['run']} has no readable {figure}") from None
    if len(values) < 2:
        raise RecordError(f"only {len(values)} finished runs hold {figure}, too few for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"runs": len(values) + failed, "finished": len(values), "failed": failed,
            "mean": mean, "sigma": sigma, "minimum": min(values), "maximum": max(values)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    verbs = parser.add_subparsers(dest="verb", required=True)
    take = verbs.add_parser("collect", help="turn the runs of one bench into a CSV")
    take.add_argument("runs", help="the --out folder of signoff sim")
    take.add_argument("bench")
    take.add_argument("csv")
    take.add_argument("--command", required=True, help="the command that made the runs")
    take.add_argument("--view", required=True, choices=["schematic", "extracted"])
    trim = verbs.add_parser("trim", help="step, range and monotonicity of trim sweeps")
    trim.add_argument("tables", nargs="+")
    trim.add_argument("--out", required=True)
    stats = verbs.add_parser("spread", help="mean and sigma of one figure")
    stats.add_argument("table")
    stats.add_argument("figure")
    arguments = parser.parse_args(argv)

    try:
        if arguments.verb == "collect":
            rows = collect(arguments.runs, arguments.bench)
            stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
            write_csv(arguments.csv, rows, [
                f"Generated by scripts/records.py from {arguments.runs}, {stamp}",
                f"command: {arguments.command}",
                f"view: {arguments.view}",
            ])
            failed = sum(status != "ok" for _, _, status in rows)
            print(f"records: {len(rows)} runs of {arguments.bench}, {failed} failed, written to {arguments.csv}")
        elif arguments.verb == "trim":
            summaries = []
            for path in arguments.tables:
                print(f"records: reading {path}")
                summaries += [{"table": Path(path).name} | summary for summary in trim_summary(read_csv(path))]
            keys = []
            for summary in summaries:
                keys += [key for key in summary if key not in keys]
            with open(arguments.out, "w", newline="") as handle:
                handle.write("# Generated by scripts/records.py trim from " + ", ".join(arguments.tables) + "\n")
                writer = csv.DictWriter(handle, keys)
                writer.writeheader()
                for summary in summaries:
                    writer.writerow({key: _format(value) if isinstance(value, float) else value
                                     for key, value in summary.items()})
            for summary in summaries:
                print("records: " + ", ".join(f"{key} {_format(value) if isinstance(value, float) else value}"
                                              for key, value in summary.items()))
        else:
            result = spread(read_csv(arguments.table), arguments.figure)
            print(f"records: {arguments.figure} over {result['runs']} runs, {result['finished']} finished, "
                  f"{result['failed']} failed, mean {result['mean']:.6g}, sigma {result['sigma']:.4g}, "
                  f"from {result['minimum']:.6g} to {result['maximum']:.6g}")
    except RecordError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
