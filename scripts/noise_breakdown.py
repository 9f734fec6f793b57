#!/usr/bin/env python3
"""Vitane noise breakdown"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scripts.probe import BreakdownError, bench_folder, core_groups, run_probe  # noqa: E402

# Part names of each model family, by kind
FLICKER = ("flicker", "1overf", "1/f")
INDUCED_GATE = ("igig",)
GATE_CURRENT = ("igs", "igd")

CLOSURE_TOLERANCE = 0.02


def parse_print_all(text):
    """Noise entries of an ngspice 'print all' on a noise plot, as name to list of V/rtHz values."""
    entries = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("onoise") and not line.startswith("inoise"):
            continue
        name, equals, value = line.rpartition(" = ")
        if not equals:
            raise BreakdownError(f"unparsed noise line: {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise BreakdownError(f"unparsed noise value: {line!r}") from None
        if not math.isfinite(number) or number < 0:
            raise BreakdownError(f"noise value out of range: {line!r}")
        entries.setdefault(name.strip(), []).append(number)
    if "onoise_spectrum" not in entries:
        raise BreakdownError("no onoise_spectrum in the output")
    return entries


def kind_of(part):
    """Kind of a noise part: flicker, induced gate, gate current or white."""
    lowered = part.lower()
    if any(key in lowered for key in FLICKER):
        return "flicker"
    if lowered in INDUCED_GATE:
        return "induced_gate"
    if lowered in GATE_CURRENT:
        return "gate_current"
    return "white"


def devices(entries):
    """Each device's total and its parts by kind, all as power in V^2/Hz."""
    names = sorted(name for name in entries if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total"))
    known = set(names)
    result = {}
    parts = []
    for name in names:
        owner = next((name[:index] for index, letter in enumerate(name) if letter == "_" and name[:index] in known), None)
        if owner is None:
            result[name] = {"total": sum(value**2 for value in entries[name]), "flicker": 0.0, "induced_gate": 0.0, "gate_current": 0.0, "white": 0.0}
        else:
            parts.append((owner, name))
    for owner, name in parts:
        if owner not in result:
            raise BreakdownError(f"{name} belongs to {owner}, which is itself a part")
        result[owner][kind_of(name[len(owner) + 1:])] += sum(value**2 for value in entries[name])

    spectrum = entries["onoise_spectrum"][0] ** 2
    summed = sum(device["total"] for device in result.values())
    if spectrum <= 0 or abs(summed / spectrum - 1) > CLOSURE_TOLERANCE:
        raise BreakdownError(f"device totals add to {math.sqrt(summed):.4g} V/rtHz, the spectrum is {math.sqrt(spectrum):.4g}")
    return result


def group_of(name, core=None):
    """Group a device path into its block and element, as xcore.xm2 for every unit of M2.

    core maps the core's instances to their schematic devices (scripts/probe.py), so that an
    extracted core's numbered instances fall into the same groups as the schematic's.
    """
    path = re.sub(r"^onoise_[a-z]\.", "", name)
    path = path.removeprefix("onoise_")
    segments = path.split(".")
    if segments[0] == "xdut":
        segments = segments[1:]
    if core and segments[0] == "xcore" and len(segments) > 1 and segments[1] in core:
        return f"xcore.{core[segments[1]]}"
    if len(segments) > 1:
        segments = segments[:-1]
    segments = [re.sub(r"_\d+$", "", segment) for segment in segments[:2]]
    return ".".join(segments)


def groups(device_table, core=None):
    """Device powers summed by group, largest first."""
    result = {}
    for name, device in device_table.items():
        group = result.setdefault(group_of(name, core), {key: 0.0 for key in device})
        for key, value in device.items():
            group[key] += value
    return dict(sorted(result.items(), key=lambda item: -item[1]["total"]))


def table(group_table, spectrum_power, limit=20):
    """Text table in nV/rtHz and share of the power."""
    lines = [f"{'group':32s} {'nV/rtHz':>8s} {'share':>6s} {'flicker':>8s} {'white':>8s} {'gate':>8s} {'gate I':>8s}"]
    for name, group in list(group_table.items())[:limit]:
        lines.append(
            f"{name:32s} {math.sqrt(group['total']) * 1e9:8.1f} {group['total'] / spectrum_power * 100:5.1f}%"
            f" {math.sqrt(group['flicker']) * 1e9:8.1f} {math.sqrt(group['white']) * 1e9:8.1f}"
            f" {math.sqrt(group['induced_gate']) * 1e9:8.1f} {math.sqrt(group['gate_current']) * 1e9:8.1f}"
        )
    lines.append(f"{'total':32s} {math.sqrt(spectrum_power) * 1e9:8.1f}")
    return "\n".join(lines)


def probe_deck(run_text, frequency):
    """The noise bench's deck with a one-point summary at the frequency and every entry printed."""
    pattern = re.compile(r"^noise v\(vref\) vsupply lin 1 \S+ \S+\s*$", re.MULTILINE)
    if not pattern.search(run_text):
        raise BreakdownError("the deck has no 'noise v(vref) vsupply lin 1' line")
    text = pattern.sub(f"noise v(vref) vsupply lin 1 {frequency} {frequency} 1", run_text)
    return text.replace("setplot noise1\n", "setplot noise1\nprint all\n", 1)


def run(config, corner, frequency, out):
    """Noise bench at the corner through signoff, then the probe deck in its folder."""
    print(f"noise breakdown: {config} at {corner}, {frequency} Hz", flush=True)
    folder = bench_folder(ROOT, config, "noise", corner, out)
    core = core_groups((folder / "cells.spice").read_text(), (ROOT / "ip" / "vitane_core.spice").read_text())
    (folder / "probe.sp").write_text(probe_deck((folder / "run.sp").read_text(), frequency))
    return run_probe(folder), core


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/vitane.toml")
    parser.add_argument("--corner", default="fast_hot")
    parser.add_argument("--frequency", default="10k")
    parser.add_argument("--out", default="build/breakdown/noise")
    arguments = parser.parse_args()

    out = ROOT / arguments.out / f"{arguments.corner}_{arguments.frequency}"
    output, core = run(arguments.config, arguments.corner, arguments.frequency, out)
    entries = parse_print_all(output)
    device_table = devices(entries)
    spectrum = entries["onoise_spectrum"][0] ** 2
    flicker = sum(device["flicker"] for device in device_table.values())
    print(table(groups(device_table, core), spectrum))
    print(f"flicker share of the power: {flicker / spectrum * 100:.1f} %")


if __name__ == "__main__":
    try:
        main()
    except BreakdownError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
