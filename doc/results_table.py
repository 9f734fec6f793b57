#!/usr/bin/env python3
"""Vitane electrical-characteristics table"""

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = "doc/datasheet_results.rst"
TABLES = [
    ("signoff/vitane.toml", "build/signoff/vitane/spec/values.csv"),
    ("signoff/vitane_crossings.toml", "build/signoff/vitane_crossings/spec/values.csv"),
]
HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
WHERE = re.compile(r"(?P<corner>[A-Za-z_]\w*)(?:,\s*(?P<statistic>\S.*)|(?P<points>(?:\s+\w+=\S+)*))")
# The view column states the view, so a view that the about text names at its end is dropped.
VIEW_WORDS = re.compile(r"(?:\s*\((?:transistors|schematic|model)\)|,\s*extracted core)$")


class TableError(Exception):
    pass


def read_config(path, root):
    """Corners, rows and cells of a configuration and the files it includes."""
    corners, rows, cells = [], [], []
    files = []

    def load(name):
        file = root / name
        if not file.is_file():
            raise TableError(f"configuration {file} does not exist")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{file} is not valid TOML ({error})") from None
        files.append(name)
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(included)
        corners.extend(data.get("corner", []))
        rows.extend(data.get("spec", []))
        cells.extend(data.get("cell", []))

    load(path)
    return {"files": files, "corners": [corner["name"] for corner in corners], "corner_entries": corners,
            "rows": rows, "cells": cells}


def view_of(row, netlist, cells):
    """What was simulated for a row: the model, or which cells came from their layout."""
    if row["figure"].split(".")[0] == "model":
        return "model"
    drawn = [cell["name"] for cell in cells if "extracted" in cell or "layout" in cell]
    undrawn = len(drawn) < len(cells)
    # signoff's netlist column says schematic as soon as one cell has no layout, even with the core
    # extracted, and configured or layout where every cell has one.
    if netlist == "schematic" and undrawn:
        if not drawn:
            return "schematic"
        names = ", ".join(name.removeprefix("vitane_") for name in drawn)
        return f"extracted {names}"
    if netlist in ("configured", "layout") and not undrawn:
        return "extracted layout"
    raise TableError(f"row {row['name']}: values.csv says netlist {netlist!r}, but the configuration "
                     f"draws {len(drawn)} of {len(cells)} cells")


def read_values(path):
    """values.csv of signoff: one line for each row and place it was measured."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist; run signoff run on its configuration first")
    lines = path.read_text().splitlines()
    table = list(csv.reader(lines))
    if not table or table[0] != HEADER:
        raise TableError(f"{path}: the first line is not the header {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: expected {len(HEADER)} fields: {lines[number - 1]!r}")
        entry = dict(zip(HEADER, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise TableError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(entry["value"]):
            raise TableError(f"{path}:{number}: value {entry['value']} is not finite")
        values.append(entry)
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def check_inputs(values_path, root):
    """The run must have read the project's files as they are now; report.json lists them by hash."""
    report = Path(values_path).parent.parent / "report.json"
    if not report.is_file():
        raise TableError(f"{report} does not exist, so the run's inputs are unknown")
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{report} is not a signoff report with inputs") from None
    changed = []
    for name, digest in inputs.items():
        # the GDS carries its writing time, and the extracted netlist stands for it
        if name.endswith(".gds"):
            continue
        file = root / name
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise TableError(f"{values_path} comes from other inputs than the project's own: {', '.join(changed)}")


def split_where(where, corners, row, path):
    match = WHERE.fullmatch(where)
    if not match or match["corner"] not in corners:
        raise TableError(f"{path}: row {row}: {where!r} names no corner of the configuration ({', '.join(corners)})")
    if match["statistic"]:
        return match["corner"], match["statistic"]
    return match["corner"], match["points"].strip()


def lines_of(config, values, path):
    """Table lines for one configuration, in the order of its rows, one for each set of points."""
    rows = {row["name"]: row for row in config["rows"]}
    grouped = {}
    for entry in values:
        row = rows.get(entry["row"])
        if row is None:
            raise TableError(f"{path}: unknown row {entry['row']!r}, not in {', '.join(config['files'])}")
        if entry["unit"] != row.get("unit", ""):
            raise TableError(f"{path}: row {entry['row']} is in {entry['unit']!r}, the configuration says {row.get('unit', '')!r}")
        corner, points = split_where(entry["where"], config["corners"], entry["row"], path)
        view = view_of(row, entry["netlist"], config["cells"])
        group = grouped.setdefault(row["name"], {}).setdefault(points, {"values": {}, "views": set()})
        if corner in group["values"]:
            raise TableError(f"{path}: row {entry['row']} has two values at {entry['where']!r}")
        group["values"][corner] = entry["value"]
        group["views"].add(view)

    lines = []
    for row in config["rows"]:
        name = row["name"]
        base = {"row": name, "unit": row.get("unit", ""), "limit": limit_text(row)}
        about = VIEW_WORDS.sub("", row.get("about", "")).strip()
        if name not in grouped:
            lines.append(base | {"min": "", "typ": "not measured", "max": "", "conditions": about,
                                 "view": "model" if row["figure"].startswith("model.") else ""})
            continue
        for points, group in grouped[name].items():
            found = group["values"]
            numbers = list(found.values())
            several = len(numbers) > 1
            lines.append(base | {
                "min": number_text(min(numbers)) if several else "",
                "typ": number_text(found[TYPICAL]) if TYPICAL in found else "",
                "max": number_text(max(numbers)) if several else "",
                "conditions": ", ".join(part for part in (about, points_text(points), corners_text(found)) if part),
                "view": ", ".join(sorted(group["views"])),
                "outside": [(corner, value) for corner, value in found.items() if not within(row, value)],
            })
    return lines


def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def outside_text(lines):
    """A sentence naming every value outside its limit."""
    found = [f"{line['row']} at {corner} ({number_text(value)} {line['unit']}, limit {line['limit']})"
             for line in lines for corner, value in line.get("outside", [])]
    if not found:
        return "Every measured value is within its limit."
    return "Outside the limit: " + ", ".join(found) + "."


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = "none"
    return text + " (stretch)" * bool(row.get("stretch"))


def number_text(value):
    return f"{value:.4g}"


def points_text(points):
    words = []
    for part in points.split():
        name, _, value = part.partition("=")
        words.append(f"{value} C" if name == "temp" else f"{value} V" if name == "vdd" else f"{name}={value}")
    return ", ".join(words) if "=" in points else points


def corners_text(found):
    if len(found) == 1 and TYPICAL in found:
        return ""
    return "over " + ", ".join(found)


def rst_table(lines):
    columns = ["row", "min", "typ", "max", "unit", "limit", "conditions", "view"]
    text = [".. list-table::", "   :header-rows: 1", "   :widths: 14 8 8 8 8 12 34 8", ""]
    for cells in [columns] + [[line[column] for column in columns] for line in lines]:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return text


def corner_text(corner):
    parts = [corner.get("process", ""), f"{corner['vdd']:g} V" if "vdd" in corner else "",
             f"{corner['temp']:g} C" if "temp" in corner else ""]
    passives = {corner[key] for key in ("res", "cap", "hbt") if key in corner}
    if len(passives) == 1:
        parts.append(f"{passives.pop()} passives")
    return f"{corner['name']} ({', '.join(part for part in parts if part)})"


def write(tables, out, root):
    sections, sources = [], []
    for config_path, values_path in tables:
        print(f"results table: reading {config_path} and {values_path}")
        config = read_config(config_path, root)
        values = read_values(root / values_path)
        check_inputs(root / values_path, root)
        lines = lines_of(config, values, values_path)
        stamp = datetime.fromtimestamp((root / values_path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        corners = [corner_text(corner) for corner in config["corner_entries"]]
        title = f"signoff run {config_path}"
        sections += [title, "-" * len(title), ""]
        sections += [f"Values from {values_path}, written {stamp}. Corners {', '.join(corners)}."]
        if TYPICAL not in config["corners"]:
            sections += [f"These corners do not include {TYPICAL}, so typ is empty."]
        sections += [""] + rst_table(lines) + ["", outside_text(lines), ""]
        sources.append(" and ".join([", ".join(config["files"]), values_path]))
        measured = sum(line["typ"] != "not measured" for line in lines)
        print(f"results table: {len(lines)} lines, {measured} measured")
    text = [f".. Generated by doc/results_table.py from {'; '.join(sources)}. Do not edit.", ""]
    text += ["Electrical characteristics", "==========================", ""]
    text += [
        "Each table comes from one ``signoff run`` of the configuration named above it. The core is",
        "simulated as its extracted layout and the op-amp, start-up and trim switches as schematics,",
        "as the view column says. Typ is the value at the typical corner, tt. Min and max are the",
        "least and greatest over the corners in the conditions, and a row measured at one corner",
        "shows its value alone. A row that no run measured says so, and under each table a sentence",
        "names every value outside its limit.",
        "",
    ]
    Path(out).write_text("\n".join(text + sections))
    print(f"results table: written to {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", nargs=2, action="append", metavar=("CONFIG", "VALUES"),
                        help="a configuration and the values.csv of its run, relative to the root")
    parser.add_argument("--root", default=str(ROOT), help="the project's root")
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args(argv)
    try:
        write(arguments.table or TABLES, arguments.out, Path(arguments.root))
    except TableError as error:
        print(f"results table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
