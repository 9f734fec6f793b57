"""Table of the figures that signoff sim prints, one row a run"""

import argparse
import csv
import re
import sys

# "startup slow_cold ramp_us=10000.0 seed=3: settle_us=12.5, vref_peak_v=0.61"
RUN = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<where>[^:]+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>[-+0-9.eE]+|nan|inf)$")


def parse(lines, bench):
    """Rows of (where, figures, error) for each run of bench; a run with no figures carries its error text."""
    rows = []
    for line in lines:
        match = RUN.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        fields = [field.strip() for field in match["rest"].split(", ")]
        figures = {}
        for field in fields:
            figure = FIGURE.match(field)
            if not figure:
                figures = None
                break
            figures[figure["name"]] = float(figure["value"])
        if figures:
            rows.append((match["where"], figures, ""))
        else:
            rows.append((match["where"], {}, match["rest"]))
    return rows


def write(rows, names, command, view, out):
    out.write(f"# written by measure/tabulate.py from the output of: {command}\n")
    out.write(f"# view: {view}; a run that failed has its error in the last column\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["run"] + names + ["error"])
    for where, figures, error in rows:
        writer.writerow([where] + [figures.get(name, "") for name in names] + [error])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--figures", required=True, help="figure names, with commas between them")
    parser.add_argument("--command", required=True, help="the command that made the log")
    parser.add_argument("--view", default="schematic")
    parser.add_argument("--out", required=True)
    parser.add_argument("log")
    args = parser.parse_args()

    with open(args.log) as handle:
        rows = parse(handle, args.bench)
    if not rows:
        print(f"error: {args.log} holds no run of bench {args.bench}")
        sys.exit(1)
    names = args.figures.split(",")
    failed = [where for where, figures, error in rows if error or any(name not in figures for name in names)]
    with open(args.out, "w") as out:
        write(rows, names, args.command, args.view, out)
    print(f"tabulate: {len(rows)} runs of {args.bench} to {args.out}, {len(failed)} failed")
    for where in failed:
        print(f"error: run {where} gave no full set of figures")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
