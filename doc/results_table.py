#!/usr/bin/env python3
"""Vitane results tables"""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.records import read_run  # noqa: E402

OUT = "doc/datasheet_results.rst"
STARTUP_OUT = "doc/datasheet_startup.rst"
README = "README.md"
PENDING = "signoff/pending"
# The start-up bench's figures for the start-up tables, as printed in each run's logs
STARTUP_FIGURES = ("settle_us", "vref_peak_v", "idd_peak_ua")
TABLES = [
    ("signoff/vitane.toml", "build/signoff/vitane/spec/values.csv"),
    ("signoff/vitane_crossings.toml", "build/signoff/vitane_crossings/spec/values.csv"),
    ("signoff/vitane_core.toml", "build/signoff/vitane_core/spec/values.csv"),
]
# checks of a drawn block that its README table lists, in this order
LAYOUT_CHECKS = ("drc", "lvs", "pex", "spec", "faults")
HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
WHERE = re.compile(r"(?P<corner>[A-Za-z_]\w*)(?:,\s*(?P<statistic>\S.*)|(?P<points>(?:\s+\w+=\S+)*))")
# The view column states the view, so a view that the about text names at its end is dropped.
VIEW_WORDS = re.compile(r"(?:\s*\((?:transistors|schematic|model)\)|,\s*extracted core)$")


class TableError(Exception):
    pass


def read_config(path, root):
    """Corners, rows and cells of a configuration and the files it includes."""
    corners, rows, cells, benches = [], [], [], []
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
        benches.extend(data.get("bench", []))

    load(path)
    top = tomllib.loads((root / path).read_text())
    kind = next((kind for kind in (tomllib.loads((root / name).read_text()).get("kind") for name in files) if kind), None)
    return {"name": top.get("name", Path(path).stem), "path": path, "files": files, "kind": kind,
            "benches": [bench["name"] for bench in benches],
            "corners": [corner["name"] for corner in corners], "corner_entries": corners,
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
                                 "view": "model" if row["figure"].startswith("model.") else "",
                                 "spec": row, "points": "", "found": {}, "outside": []})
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
                "spec": row, "points": points, "found": found,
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


def read_pending(path):
    """Rows of signoff/pending as (key, reason), a key being NAME:CHECK:ITEM with * allowed."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise TableError(f"{path}:{number}: a key without a reason: {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def pending_reason(pending, config, row):
    """The first clause of the pending reason that covers a row of a configuration, or None."""
    item = f"{config['name']}:spec:{row}"
    for key, reason in pending:
        if fnmatch.fnmatchcase(item, key) or fnmatch.fnmatchcase(f"{Path(config['path']).stem}:spec:{row}", key):
            return re.split(r"\s\(|[:;]", reason, maxsplit=1)[0].strip()
    return None


def status_text(line, config, pending):
    """met, not met or pending, from the values and signoff/pending, naming the corners outside."""
    reason = pending_reason(pending, config, line["row"])
    if not line["found"]:
        return f"pending, {reason}" if reason else "not measured"
    if not line["outside"]:
        return "met"
    corners = ", ".join(corner for corner, _ in line["outside"])
    if reason:
        return f"pending at {corners}: {reason}"
    return f"not met at {corners}" + " (stretch)" * bool(line["spec"].get("stretch"))


def label_of(line):
    """Row name with its points or statistic, as settle_ramp_10us, -20 C or startup_excursion, 10 us
    ramp, -20 C."""
    points = line["points"]
    if "=" not in points:
        return ", ".join(part for part in (line["row"], points) if part)
    ramps, shown = [], []
    for part in points.split():
        name, _, value = part.partition("=")
        if name != "ramp_us":
            shown.append(part)
        elif "ramp" not in line["row"]:
            # a row whose name does not say its ramp
            ramps.append(f"{ramp_text(float(value))} ramp")
    return ", ".join(part for part in (line["row"], *ramps, points_text(" ".join(shown))) if part)


def limit_with_unit(line):
    limit = line["limit"]
    if limit == "none" or not line["unit"]:
        return limit
    if limit.endswith(" (stretch)"):
        return limit.removesuffix(" (stretch)") + f" {line['unit']} (stretch)"
    return f"{limit} {line['unit']}"


def markdown_table(config, lines, pending):
    """The README's table of one configuration: a column for each corner, then view and status."""
    corners = config["corners"]
    text = ["| row | limit | " + " | ".join(corners) + " | view | status |",
            "|---|---|" + "---|" * len(corners) + "---|---|"]
    for line in lines:
        cells = [number_text(line["found"][corner]) if corner in line["found"] else "" for corner in corners]
        text.append(f"| {label_of(line)} | {limit_with_unit(line)} | " + " | ".join(cells)
                    + f" | {line['view']} | {status_text(line, config, pending)} |")
    return text


FOLDER_POINT = re.compile(r"_([a-z][a-z_]*?)_(-?\d+(?:\.\d+)?)(?=_[a-z]|$)")


def split_folder(name, corners):
    """A run folder's corner and points, as tt_ramp_us_10.0_temp_-20.0 gives tt and its two points."""
    for corner in sorted(corners, key=len, reverse=True):
        rest = name[len(corner):]
        if name.startswith(corner) and (not rest or rest.startswith("_")):
            points = FOLDER_POINT.findall(rest)
            if "".join(f"_{key}_{value}" for key, value in points) != rest:
                raise TableError(f"run folder {name!r}: unparsed points {rest!r}")
            return corner, {key: float(value) for key, value in points}
    raise TableError(f"run folder {name!r} names no corner of the configuration ({', '.join(corners)})")


def read_startup(run, config):
    """Each start-up run of a signoff run's folder: corner, ramp, temperature and figures."""
    base = Path(run) / "spec" / "startup"
    if not base.is_dir():
        raise TableError(f"{base} does not exist, so the run left no start-up runs")
    runs = []
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        corner, points = split_folder(folder.name, config["corners"])
        if "ramp_us" not in points or "temp" not in points:
            raise TableError(f"start-up run {folder.name} does not name its ramp and temperature")
        figures, status = read_run(folder)
        entry = {"corner": corner, "ramp_us": points["ramp_us"], "temp": points["temp"], "status": status}
        if status == "ok":
            missing = [name for name in STARTUP_FIGURES if name not in figures]
            if missing:
                raise TableError(f"start-up run {folder.name} printed no {', '.join(missing)}")
            entry |= {name: figures[name] for name in STARTUP_FIGURES}
        runs.append(entry)
    if not runs:
        raise TableError(f"{base} holds no runs")
    return runs


def ramp_text(ramp_us):
    return f"{ramp_us / 1000:g} ms" if ramp_us >= 1000 else f"{ramp_us:g} us"


def startup_rows(runs, config):
    """Header and rows of the start-up table: a line for each corner and temperature, columns by ramp."""
    ramps = sorted({run["ramp_us"] for run in runs})
    places = sorted({(run["corner"], run["temp"]) for run in runs},
                    key=lambda place: (config["corners"].index(place[0]), place[1]))
    header = ["corner, temperature"]
    for ramp in ramps:
        header += [f"{ramp_text(ramp)} ramp: settling (us)", "peak vref (V)", "peak supply current (uA)"]
    rows = []
    for corner, temp in places:
        cells = [f"{corner}, {temp:g} C"]
        for ramp in ramps:
            found = [run for run in runs if (run["corner"], run["temp"], run["ramp_us"]) == (corner, temp, ramp)]
            if not found:
                cells += ["not run"] * 3
            elif found[0]["status"] != "ok":
                cells += ["failed"] * 3
            else:
                cells += [f"{found[0]['settle_us']:.1f}", f"{found[0]['vref_peak_v']:.3f}", f"{found[0]['idd_peak_ua']:.1f}"]
        rows.append(cells)
    return header, rows


def place_text(run):
    return f"{run['corner']}, {run['temp']:g} C, {ramp_text(run['ramp_us'])} ramp"


def peak_text(runs):
    """A sentence with the largest vref and supply current of the start-up runs, and any failed run."""
    finished = [run for run in runs if run["status"] == "ok"]
    sentences = []
    if finished:
        vref = max(finished, key=lambda run: run["vref_peak_v"])
        current = max(finished, key=lambda run: run["idd_peak_ua"])
        sentences.append(f"The peak vref during start-up is {vref['vref_peak_v']:.3f} V ({place_text(vref)}) and the "
                         f"peak supply current {current['idd_peak_ua']:.1f} uA ({place_text(current)}).")
    failed = [run for run in runs if run["status"] != "ok"]
    if failed:
        sentences.append(f"{len(failed)} of {len(runs)} start-up runs failed: " + "; ".join(
            f"{place_text(run)} ({run['status']})" for run in failed) + ".")
    return " ".join(sentences)


def startup_markdown(runs, config):
    header, rows = startup_rows(runs, config)
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(row) + " |" for row in rows]
    return text


def startup_rst(runs, config, source, stamp):
    header, rows = startup_rows(runs, config)
    text = [f".. Generated by doc/results_table.py (make tables) from {source}. Do not edit.", ""]
    text += [f"From the startup bench of ``signoff run {config['path']}``, written {stamp} (extracted core).", ""]
    text += [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" for cell in cells[1:])
    return text + ["", peak_text(runs), ""]


BLOCK = "<!-- begin results: {name} -->"
BLOCK_END = "<!-- end results: {name} -->"


def replace_block(text, name, lines, source):
    """The README with the lines between its markers for the named block, which must appear once."""
    begin, end = BLOCK.format(name=name), BLOCK_END.format(name=name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"the README has no single pair of markers {begin} and {end}")
    note = f"<!-- Generated by doc/results_table.py (make tables) from {source}. Do not edit. -->"
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + "\n".join([note] + lines) + "\n" + end + tail


def checks_table(values_path):
    """The layout checks of a drawn block's run, from its report.json: status, items and notes."""
    report = Path(values_path).parent.parent / "report.json"
    try:
        checks = json.loads(report.read_text())["checks"]
    except (OSError, ValueError, KeyError, TypeError):
        raise TableError(f"{report} is not a signoff report with checks") from None
    text = ["| check | status | result |", "|---|---|---|"]
    for name in LAYOUT_CHECKS:
        check = checks.get(name) if isinstance(checks, dict) else None
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
            raise TableError(f"{report} has no {name} check with a status and items")
        if not all(isinstance(item, dict) and {"name", "text"} <= set(item) for item in check["items"]):
            raise TableError(f"{report}: an item of the {name} check has no name or text")
        words = [f"{item['name']}: {item['text']}" for item in check["items"]]
        words += [f"note: {note}" for note in check.get("notes", [])]
        # Bars become slashes, because a bar ends a table cell.
        text.append(f"| {name} | {check['status']} | {'; '.join(words).replace('|', '/')} |")
    figures = json.loads(report.read_text()).get("figures", {})
    if not isinstance(figures, dict) or not all(isinstance(value, (int, float)) for value in figures.values()):
        raise TableError(f"{report} has figures that are not numbers")
    if figures:
        text.append("| figures | | " + "; ".join(f"{name} = {value:.6g}" for name, value in figures.items()) + " |")
    return text


def stamp_of(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def write(tables, out, root, readme=None, startup_out=None, pending_path=None):
    """Every generated table, each from its run, written only once all of them could be made."""
    sections, sources = [], []
    pending = read_pending(root / (pending_path or PENDING))
    readme_path = root / readme if readme else None
    readme_text = None
    if readme_path:
        if not readme_path.is_file():
            raise TableError(f"{readme_path} does not exist")
        readme_text = readme_path.read_text()
    startup_text = None
    for config_path, values_path in tables:
        print(f"results table: reading {config_path} and {values_path}")
        config = read_config(config_path, root)
        values = read_values(root / values_path)
        check_inputs(root / values_path, root)
        lines = lines_of(config, values, values_path)
        stamp = stamp_of(root / values_path)
        corners = [corner_text(corner) for corner in config["corner_entries"]]
        title = f"signoff run {config_path}"
        sections += [title, "-" * len(title), ""]
        sections += [f"Values from {values_path}, written {stamp}. Corners {', '.join(corners)}."]
        if TYPICAL not in config["corners"]:
            sections += [f"These corners do not include {TYPICAL}, so typ is empty."]
        sections += [""] + rst_table(lines) + ["", outside_text(lines), ""]
        source = " and ".join([", ".join(config["files"]), values_path])
        sources.append(source)
        measured = sum(line["typ"] != "not measured" for line in lines)
        print(f"results table: {len(lines)} lines, {measured} measured")

        if readme_text is not None:
            table = markdown_table(config, lines, pending)
            table += ["", f"From `signoff run {config_path}`, values written {stamp}. {outside_text(lines)}"]
            readme_text = replace_block(readme_text, config["name"], table, source)
            if config["kind"] == "analog":
                report = Path(values_path).parent.parent / "report.json"
                checks = checks_table(root / values_path)
                checks += ["", f"From `signoff run {config_path}`, written {stamp}, on the extracted layout."]
                readme_text = replace_block(readme_text, f"{config['name']} checks", checks, str(report))
        # The start-up tables come from the first configuration with a startup bench, the locked corners.
        if startup_text is None and "startup" in config["benches"] and (readme_text is not None or startup_out):
            run = (root / values_path).parent.parent
            runs = read_startup(run, config)
            startup_source = f"the startup runs in {Path(values_path).parent.parent / 'spec' / 'startup'}"
            startup = startup_markdown(runs, config)
            startup += ["", f"From the startup bench of `signoff run {config_path}`, written {stamp}. {peak_text(runs)}"]
            if readme_text is not None:
                readme_text = replace_block(readme_text, f"{config['name']} startup", startup, startup_source)
            startup_text = startup_rst(runs, config, startup_source, stamp)
            print(f"results table: {len(runs)} start-up runs")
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
    if startup_out and startup_text is None:
        raise TableError("no configuration with a startup bench, so there is no start-up table")
    if startup_out:
        Path(startup_out).write_text("\n".join(startup_text))
        print(f"results table: written to {startup_out}")
    if readme_path:
        readme_path.write_text(readme_text)
        print(f"results table: tables rewritten in {readme_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", nargs=2, action="append", metavar=("CONFIG", "VALUES"),
                        help="a configuration and the values.csv of its run, relative to the root")
    parser.add_argument("--root", default=str(ROOT), help="the project's root")
    parser.add_argument("--out", default=OUT, help="the datasheet's results table")
    parser.add_argument("--startup-out", help=f"the datasheet's start-up table ({STARTUP_OUT})")
    parser.add_argument("--readme", help=f"the README whose marked tables are rewritten ({README}), relative to the root")
    parser.add_argument("--pending", default=PENDING, help="the pending list, relative to the root")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.table or TABLES, arguments.out, Path(arguments.root), arguments.readme,
              arguments.startup_out, arguments.pending)
    except TableError as error:
        print(f"results table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
