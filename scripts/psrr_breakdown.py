#!/usr/bin/env python3
"""Vitane supply rejection breakdown"""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scripts.probe import BreakdownError, bench_folder, core_groups, run_probe  # noqa: E402

# The paths' sum must match the bench's own figure to this many dB.
CLOSURE_DB = 0.5


def parse_paths(text):
    """Lines 'path NAME = RE IM' of the probe deck, as name to complex vref per volt of supply."""
    paths = {}
    for line in text.splitlines():
        if not line.startswith("path "):
            continue
        match = re.fullmatch(r"path (\S+) = (\S+) (\S+)", line.strip())
        if not match:
            raise BreakdownError(f"unparsed path line: {line!r}")
        try:
            value = complex(float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise BreakdownError(f"unparsed path value: {line!r}") from None
        if not cmath.isfinite(value):
            raise BreakdownError(f"path value out of range: {line!r}")
        if match.group(1) in paths:
            raise BreakdownError(f"path {match.group(1)} printed twice")
        paths[match.group(1)] = value
    for needed in ("all", "held", "vref_impedance", "zero_current"):
        if needed not in paths:
            raise BreakdownError(f"no path {needed} in the output")
    return paths


def rejection_db(gain):
    """Supply rejection in dB of a complex vref per volt of supply."""
    if abs(gain) == 0:
        return math.inf
    return -20 * math.log10(abs(gain))


def summary(paths):
    """Each rail path and the start-up's xzero as gain and rejection, after a closure check."""
    rails = {name: value for name, value in paths.items() if name not in ("all", "held", "vref_impedance", "zero_current")}
    if not rails:
        raise BreakdownError("no rail paths in the output")
    total = sum(rails.values())
    if abs(rejection_db(total) - rejection_db(paths["held"])) > CLOSURE_DB:
        raise BreakdownError(
            f"the paths add to {rejection_db(total):.2f} dB, the whole supply gives {rejection_db(paths['held']):.2f} dB"
        )
    estimate = paths["zero_current"] * paths["vref_impedance"]
    share = paths["all"] - paths["held"]
    # Below 10 uV/V (100 dB) xzero does not matter, and the two estimates need not agree.
    if abs(estimate - share) > 0.1 * abs(share) + 1e-5:
        raise BreakdownError(f"xzero's share is {abs(share):.3g} V/V by difference and {abs(estimate):.3g} V/V by its current")
    rows = [(name, value) for name, value in rails.items()]
    mirror = [value for name, value in rails.items() if re.fullmatch(r"m\d+", name)]
    if mirror:
        rows.append(("mirror", sum(mirror)))
    rows.append(("without_xzero", paths["held"]))
    rows.append(("xzero", share))
    rows.append(("all", paths["all"]))
    return rows


def mirror_row(groups, line):
    """The mirror row (m1 to m4) of a core line, from its device's schematic group, or None."""
    words = line.split()
    group = groups.get(words[0].lower(), "") if words else ""
    match = re.fullmatch(r"x(m\d+)(?:_degeneration)?", group)
    return match.group(1) if match else None


def split_rails(cells, run_text, schematic=None):
    """Cells and deck with every vdd connection fed through its own zero-volt source.

    The mirror's rows are found through the schematic's devices (scripts/probe.py), so that the
    extracted core, whose instances Magic numbers, splits as the schematic does.
    """
    names = []
    groups = core_groups(cells, schematic or cells)

    def core(match):
        body = match.group(0)
        rows = sorted({row for row in (mirror_row(groups, line) for line in body.splitlines()) if row})
        if not rows:
            raise BreakdownError("no mirror rows in vitane_core")
        lines = []
        for line in body.splitlines():
            row = mirror_row(groups, line)
            if row:
                line = re.sub(r"\bvdd\b", f"vdd_{row}", line)
            if line.startswith(".ends"):
                lines += [f"vrail_{row} vdd_{row} vdd dc 0 ac 0" for row in rows]
            lines.append(line)
        names.extend(f"@v.xdut.xcore.vrail_{row}[acmag]" for row in rows)
        return "\n".join(lines)

    cells, count = re.subn(r"^\.subckt vitane_core .*?^\.ends vitane_core$", core, cells, flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise BreakdownError("no vitane_core subcircuit in the cells")

    header = re.compile(r"^\.subckt vitane_opamp vdd ", re.MULTILINE)
    if not header.search(cells):
        raise BreakdownError("no vitane_opamp subcircuit with vdd first")
    cells = header.sub(".subckt vitane_opamp vdd_port ", cells)
    cells = cells.replace(".ends vitane_opamp", "vrail_opamp vdd vdd_port dc 0 ac 0\n.ends vitane_opamp", 1)
    names.append("@v.xdut.xopamp.vrail_opamp[acmag]")

    # Give xzero's gate a 1 Gohm, 1 F filter from vg that can be switched off, so that the rail paths
    # can be taken with its gate still at DC and its own share taken as the difference.
    zero = re.compile(r"^(xzero \S+ )vg vref ", re.MULTILINE)
    if not zero.search(cells):
        raise BreakdownError("no xzero with its gate on vg and its source on vref in the start-up")
    cells = zero.sub(r"\1vg_zero vref_zero ", cells)
    cells = cells.replace(
        ".ends vitane_startup",
        "vzero_probe vref_zero vref dc 0\nrzero_gate vg vg_zero 1e9\nczero_gate vg_zero vss_startup 1e-18\n.ends vitane_startup",
        1,
    )

    if not re.search(r"^rtrim4 vdd trim4 ", run_text, re.MULTILINE):
        raise BreakdownError("no rtrim4 from vdd in the deck")
    run_text = re.sub(r"^rtrim4 vdd trim4 ", "vrail_trim vdd_trim vdd dc 0 ac 0\nrtrim4 vdd_trim trim4 ", run_text, flags=re.MULTILINE)
    names.append("@vrail_trim[acmag]")
    return cells, run_text, names


def control(names):
    """Control block that prints each path's vref, the whole supply's, xzero's current and vref's impedance."""
    lines = [
        ".control",
        "op",
        "if v(vref) < vref_low | v(vref) > vref_high",
        "  echo \"error: vref $&v(vref) V is outside $&vref_low to $&vref_high V\"",
        "  quit 1",
        "end",
        "let gate_offset = abs(v(xdut.xstartup.vg_zero) - v(xdut.vg))",
        "if gate_offset > 1e-3",
        "  echo \"error: xzero's filtered gate sits $&gate_offset V off vg\"",
        "  quit 1",
        "end",
    ]

    def measure(expression, name):
        lines.extend(
            ["ac lin 1 1k 1k", f"let real_part = real({expression})", f"let imag_part = imag({expression})",
             f"echo \"path {name} = $&real_part $&imag_part\""]
        )

    measure("v(vref)", "all")
    measure("i(v.xdut.xstartup.vzero_probe)", "zero_current")
    lines.append("alter @c.xdut.xstartup.czero_gate[capacitance] = 1")
    measure("v(vref)", "held")
    lines += ["alter vsupply acmag=0", "alter vsupply_startup acmag=0"]
    for name in names:
        label = re.search(r"vrail_(\w+)\[", name).group(1)
        lines.append(f"alter {name} = 1")
        measure("v(vref)", label)
        lines.append(f"alter {name} = 0")
    lines.append("alter vsupply_startup acmag=1")
    measure("v(vref)", "startup")
    lines += ["alter vsupply_startup acmag=0", "alter iprobe_vref acmag=1"]
    measure("v(vref)", "vref_impedance")
    lines += [".endc"]
    return "\n".join(lines)


def probe_deck(cells, run_text, schematic=None):
    cells, run_text, names = split_rails(cells, run_text, schematic)
    # The window comes from benches/window.spice, which signoff writes into the deck.
    if not re.search(r"^\.csparam vref_low=.* vref_high=", run_text, re.MULTILINE):
        raise BreakdownError("the deck does not give the vref window (benches/window.spice)")
    start = run_text.find(".control")
    end = run_text.find(".endc")
    if start < 0 or end < 0:
        raise BreakdownError("the deck has no control block")
    run_text = run_text[:start] + "iprobe_vref 0 vref dc 0 ac 0\n" + control(names) + run_text[end + len(".endc"):]
    return cells, run_text


def run(config, corner, out):
    """Supply bench at the corner through signoff, then the probe deck in its folder."""
    print(f"supply breakdown: {config} at {corner}", flush=True)
    folder = bench_folder(ROOT, config, "psrr", corner, out)
    schematic = (ROOT / "ip" / "vitane_core.spice").read_text()
    cells, run_text = probe_deck((folder / "cells.spice").read_text(), (folder / "run.sp").read_text(), schematic)
    (folder / "probe_cells.spice").write_text(cells)
    (folder / "probe.sp").write_text(run_text.replace(".include cells.spice", ".include probe_cells.spice"))
    return run_probe(folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/vitane.toml")
    parser.add_argument("--corner", default="fast_hot")
    parser.add_argument("--out", default="build/breakdown/psrr")
    arguments = parser.parse_args()

    rows = summary(parse_paths(run(arguments.config, arguments.corner, ROOT / arguments.out / arguments.corner)))
    print(f"{'path':12s} {'uV/V':>9s} {'phase':>7s} {'alone dB':>9s}")
    for name, gain in rows:
        print(f"{name:12s} {abs(gain) * 1e6:9.1f} {math.degrees(cmath.phase(gain)):7.1f} {rejection_db(gain):9.2f}")


if __name__ == "__main__":
    try:
        main()
    except BreakdownError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
