#!/usr/bin/env python3
"""Vitane core extracted netlist for simulation."""

# Reads the netlist that `signoff extract` writes from the drawn core and keeps every device and
# every capacitor of at least 1 fF. With all 12,600 of Magic's capacitors, most of them aF
# couplings between resistor units, ngspice's default solver spends minutes on the core's
# operating point. At 1 fF it takes seconds, the idle transient runs twice as fast as at 0.1 fF,
# and every port net keeps at least 95 % of its capacitance (about 74 % of the whole).
# Dummies with every terminal on one net carry nothing and go, as they do in LVS.
# Every npn13G2 gets the schematic's selft=0, which the layout can't carry: with the kit's
# default self-heating the transient stalls at zero current.

import argparse
import re
import sys
from pathlib import Path

THRESHOLD_F = 1e-15
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"can't read the capacitance {text}")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get(suffix[:1].lower(), 1.0) if suffix else float(value)


def shorted(line):
    """A device instance whose terminals are all on one net."""
    fields = line.split()
    if not fields or fields[0][:1] not in "xX":
        return False
    nodes = [field for field in fields[1:] if "=" not in field][:-1]
    return len(nodes) >= 2 and len(set(nodes)) == 1


def reduce(lines):
    """Lines without the small capacitors, the kept and total capacitance, and the count left out."""
    kept, total, dropped, out = 0.0, 0.0, 0, []
    for line in lines:
        if shorted(line):
            continue
        if line[:1] in "cC" and not line.lower().startswith(".c"):
            fields = line.split()
            if len(fields) != 4:
                raise ValueError(f"unexpected capacitor line: {line}")
            value = farads(fields[3])
            total += value
            if value < THRESHOLD_F:
                dropped += 1
                continue
            kept += value
        elif re.search(r"\snpn13g2(\s|$)", line, re.IGNORECASE) and "selft=" not in line.lower():
            line += " selft=0"
        out.append(line)
    # Magic's resistor bodies come out as nets of capacitors alone, held by 1e15 ohm to ground.
    # Such a net left with no capacitor goes too.
    used = set()
    for line in out:
        if not line.startswith("Rfloat"):
            used.update(line.split()[1:])
    out = [line for line in out if not line.startswith("Rfloat") or line.split()[1] in used]
    return out, kept, total, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("out")
    arguments = parser.parse_args()

    print(f"reading {arguments.source}")
    lines = Path(arguments.source).read_text().splitlines()
    if not any(line.lower().startswith(".subckt vitane_core ") for line in lines):
        sys.exit(f"error: {arguments.source} holds no vitane_core subcircuit")
    out, kept, total, dropped = reduce(lines)
    if total <= 0:
        sys.exit(f"error: {arguments.source} holds no capacitance")
    dummies = sum(1 for line in lines if shorted(line))
    header = [
        "* Vitane core, extracted by Magic, written by layout/extracted.py",
        f"* {dropped} capacitors under {THRESHOLD_F * 1e15:.1f} fF left out; {kept * 1e15:.1f} of "
        f"{total * 1e15:.1f} fF kept ({100 * kept / total:.1f} %)",
        f"* {dummies} dummies with all terminals on one net left out",
    ]
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text("\n".join(header + out) + "\n")
    print(header[1][2:])
    print(header[2][2:])
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
