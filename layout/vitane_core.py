#!/usr/bin/env python3
"""Vitane core layout."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ip"))
import vitane_core as core  # noqa: E402

# Layers (layer, datatype) from the kit's layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
PSD = (14, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
CUTS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]

VIA = 0.19
TRACK = 0.3
TRACK_PITCH = 0.6

# Resistor array: rows of units in each column, unit pitches
RESISTOR_ROWS = 24
UNIT_PITCH_X = core.UNIT_WIDTH_UM + 0.3
UNIT_PITCH_Y = core.UNIT_LENGTH_UM + 1.2
UNIT_TOP = core.UNIT_LENGTH_UM
UNIT_EDGE = core.UNIT_WIDTH_UM - 0.02
UNIT_MIDDLE = core.UNIT_WIDTH_UM / 2
RSIL_PITCH_X = core.RSIL_WIDTH_UM + 0.3

# npn array pitch
NPN_PITCH_X = 7.0
NPN_PITCH_Y = 7.4

# Mirror pitches
MIRROR_GAP = 1.0
DEGENERATION_PITCH = core.UNIT_WIDTH_UM + 0.3

PORTS = core.PORTS.split()
GLOBAL_NETS = ["vss", "vdd", "vg", "va", "vb", "vref", "ibn", "q2", "va_tap",
               "r3_4", "r3_3", "r3_2", "r3_1", "r3_0"]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, bottom, top, x, y, pad=0.42):
    """Stack of single cuts from metal bottom to metal top, with square pads."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last):
        square(cell, CUTS[METALS[index]], x, y, VIA)
    for index in range(first, last + 1):
        square(cell, METALS[index], x, y, pad)


class Channel:
    """Horizontal Metal3 tracks below the blocks, reached by drops from above."""

    def __init__(self):
        self.drops = []

    def drop(self, net, x, y, layer=METAL2):
        """A vertical line on layer from (x, y) down to the net's track."""
        self.drops.append((net, x, y, layer))

    def draw(self, cell, left, right, top):
        spans = {}
        for net, x, _, _ in self.drops:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        # local nets packed into shared rows, global nets on full rows below them
        rows = []
        local = sorted((span, net) for net, span in spans.items() if net not in GLOBAL_NETS)
        row_of = {}
        for (low, high), net in local:
            for index, end in enumerate(rows):
                if low > end + 2 * TRACK_PITCH:
                    rows[index] = high
                    row_of[net] = index
                    break
            else:
                row_of[net] = len(rows)
                rows.append(high)
        for index, net in enumerate(GLOBAL_NETS):
            row_of[net] = len(rows) + index
        track_y = {net: top - TRACK_PITCH * (row + 1) for net, row in row_of.items()}

        # tracks
        for net, y in track_y.items():
            if net in GLOBAL_NETS:
                low, high = left, right
            else:
                low, high = spans[net]
            rect(cell, METAL3, low - TRACK / 2, y - TRACK / 2, high + TRACK / 2, y + TRACK / 2)

        # drops
        for net, x, y, layer in self.drops:
            if net not in track_y:
                raise ValueError(f"net {net} has no track")
            bottom = track_y[net]
            rect(cell, layer, x - TRACK / 2, bottom - TRACK / 2, x + TRACK / 2, y)
            if layer == METAL2:
                square(cell, VIA2, x, bottom, VIA)
            else:
                via(cell, METAL3, layer, x, bottom)

        # port labels at the left end of each track
        for net in PORTS:
            y = track_y[net]
            rect(cell, PIN[METAL3], left - TRACK / 2, y - TRACK / 2, left + 1.0, y + TRACK / 2)
            cell.add(gdstk.Label(net, (left + 0.3, y), layer=TEXT[METAL3][0], texttype=TEXT[METAL3][1]))
        return top - TRACK_PITCH * (len(rows) + len(GLOBAL_NETS) + 1)


# Device cells


def make_devices(library):
    """Kit device cells: npn13G2 from sg13g2_pr.gds, the rest from the kit's PCells."""
    build = ROOT / "build" / "pcells"
    build.mkdir(parents=True, exist_ok=True)
    specs = {
        "core_rppd_unit": f"rppd:w={core.UNIT_WIDTH_UM}u,l={core.UNIT_LENGTH_UM}u,b=0",
        "core_rppd_degeneration": f"rppd:w={core.UNIT_WIDTH_UM}u,l={core.DEGENERATION_LENGTH_UM}u,b=0",
        "core_pmos": f"pmos:w={core.MIRROR_WIDTH_UM}u,l={core.MIRROR_LENGTH_UM}u,ng=1",
    }
    for length in sorted({segment for _, _, _, _, segment, _ in resistor_strings()}):
        specs[rsil_name(length)] = f"rsil:w={core.RSIL_WIDTH_UM}u,l={length:.3f}u"
    out = build / "devices.gds"
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("error: PYTHON_EXE is not set, so the kit's PCells can't be made")
    arguments = [python, str(ROOT / "layout" / "pcells.py"), str(out)]
    arguments += [f"{name}:{spec}" for name, spec in specs.items()]
    subprocess.run(arguments, check=True)

    devices = {}
    for cell in gdstk.read_gds(str(out)).cells:
        if cell.name in specs:
            devices[cell.name] = cell
            library.add(cell)
    kit = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    npn = kit["npn13G2"]
    for cell in [npn] + npn.dependencies(True):
        library.add(cell)
    devices["npn13G2"] = npn
    missing = set(specs) - set(devices)
    if missing:
        sys.exit(f"error: the PCells made no {sorted(missing)}")
    return devices


def rsil_name(length):
    return f"core_rsil_{length:.3f}".replace(".", "p")


def ptap(cell, x0, y0, x1, y1):
    """Substrate tie strip, Activ in pSD with a row of contacts under Metal1."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    contacts(cell, x0, y0, x1, y1)


def ntap(cell, x0, y0, x1, y1):
    """Well tie strip, Activ outside pSD with a row of contacts under Metal1."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    contacts(cell, x0, y0, x1, y1)


def contacts(cell, x0, y0, x1, y1):
    rect(cell, METAL1, x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    count = int((x1 - x0 - 0.14) / 0.36)
    start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        square(cell, CONT, start + index * 0.36, (y0 + y1) / 2, 0.16)


# npn array


def npn_array(cell, devices, channel, x0, y0):
    """Q1 in common centroid among Q2 in a square array, in a ring of dummies."""
    side = math.isqrt(core.Q1_UNITS + core.Q2_UNITS)
    q1_side = math.isqrt(core.Q1_UNITS)
    if side * side != core.Q1_UNITS + core.Q2_UNITS or q1_side * q1_side != core.Q1_UNITS:
        raise ValueError("Q1 and Q2 don't fill a square array with a square Q1 pattern")
    q1_lines = [round((index + 0.5) * side / q1_side - 0.5) for index in range(q1_side)]
    grid = side + 2
    npn = devices["npn13G2"]
    anode_y = {"va": 2.3, "q2": 3.0}
    riser_x = {"va": x0 + grid * NPN_PITCH_X + 0.5, "q2": x0 + grid * NPN_PITCH_X + 1.3}
    spine_x = x0 - NPN_PITCH_X / 2 - 0.8
    left, right = x0 - NPN_PITCH_X / 2, x0 + (grid - 0.5) * NPN_PITCH_X

    for row in range(grid):
        y = y0 + row * NPN_PITCH_Y
        # emitter row on vss
        rect(cell, METAL3, spine_x - 0.3, y - 0.7, right, y + 0.7)
        square(cell, VIA2, spine_x, y, VIA)
        for column in range(grid):
            x = x0 + column * NPN_PITCH_X
            cell.add(gdstk.Reference(npn, (x, y)))
            # base and collector joined around the emitter
            rect(cell, METAL1, x - 0.975, y - 1.26, x - 0.735, y + 1.25)
            rect(cell, METAL1, x + 0.735, y - 1.26, x + 0.975, y + 1.25)
            for dx in (-0.5, 0, 0.5):
                for dy in (-0.45, 0, 0.45):
                    square(cell, VIA2, x + dx, y + dy, VIA)
            # the cell's pSD ring tied to the emitter row on both sides
            for side_x in (x - 2.9, x + 2.9):
                rect(cell, METAL1, side_x - 0.15, y - 2.75, side_x + 0.15, y + 3.2)
                for number in range(16):
                    square(cell, CONT, side_x, y - 2.6 + number * 0.36, 0.16)
                via(cell, METAL1, METAL3, side_x, y)
            inner = 1 <= row <= side and 1 <= column <= side
            if not inner:
                # dummy, anode shorted to the emitter
                rect(cell, METAL1, x - 0.8, y - 0.15, x + 0.8, y + 0.15)
                continue
            net = "va" if (row - 1) in q1_lines and (column - 1) in q1_lines else "q2"
            rect(cell, METAL1, x - 0.21, y + 1.01, x + 0.21, y + anode_y[net] + 0.21)
            via(cell, METAL1, METAL4, x, y + anode_y[net])
        if 1 <= row <= side:
            for net, offset in anode_y.items():
                rect(cell, METAL4, left, y + offset - TRACK / 2, riser_x[net] + 0.3, y + offset + TRACK / 2)
                square(cell, VIA4, riser_x[net], y + offset, VIA)

    top = y0 + (grid - 1) * NPN_PITCH_Y + 4.5
    bottom = y0 - 4.5
    # pSD between the cells, whose own rings are closer than pSD.b. The holes stay open,
    # because pSD over a cell's collector hides the npn13G2 from Magic.
    (cx0, cy0), (cx1, cy1) = npn.bounding_box()
    fill = gdstk.rectangle((x0 + cx0, y0 + cy0), (x0 + (grid - 1) * NPN_PITCH_X + cx1, y0 + (grid - 1) * NPN_PITCH_Y + cy1))
    holes = [gdstk.rectangle((x0 + column * NPN_PITCH_X - 2.45, y0 + row * NPN_PITCH_Y - 2.43),
                             (x0 + column * NPN_PITCH_X + 2.45, y0 + row * NPN_PITCH_Y + 2.88))
             for row in range(grid) for column in range(grid)]
    for polygon in gdstk.boolean(fill, holes, "not", layer=PSD[0], datatype=PSD[1]):
        cell.add(polygon)
    # substrate ties above and below
    for y in (bottom - 0.3, top + 0.3):
        ptap(cell, spine_x - 0.5, y - 0.5, right, y + 0.5)
        square(cell, VIA1, spine_x, y, VIA)
    for net, x in riser_x.items():
        channel.drop(net, x, top - 4.0, METAL5)
    channel.drop("vss", spine_x, top + 0.5)
    return right + 2.0, bottom - 1.0


# Resistor array


def resistor_strings():
    """Instance, units, top net, bottom net, rsil segment length and count of each string."""
    units = {name: count for name, count, _ in core.resistor_table()}
    strings = []
    for line in core.netlist().splitlines():
        match = re.match(r"x(r\S+) (\S+) (\S+) vss vitane_core_(\S+)$", line)
        if match:
            instance, top, bottom, kind = match.groups()
            length = core.rsil_length_um(units[kind])
            count = max(1, math.ceil(length / rsil_limit()))
            segment = round(length / count / 0.005) * 0.005
            strings.append((instance, units[kind], top, bottom, segment, count))
    if not strings:
        raise ValueError("no resistor instances in the core netlist")
    return strings


def rsil_limit():
    return (RESISTOR_ROWS + 2) * UNIT_PITCH_Y - 1.5


def resistor_order(strings):
    """Columns pairs of every string, spread evenly over the array."""
    pairs = []
    for order, (instance, units, *_rest) in enumerate(strings):
        count = math.ceil(units / (2 * RESISTOR_ROWS))
        for index in range(count):
            side = order if index % 2 == 0 else -order
            pairs.append(((index + 0.5) / count, side, instance, index, count))
    return [pair[2:] for pair in sorted(pairs)]


def rppd_unit(cell, devices, x, y, dummy=False):
    cell.add(gdstk.Reference(devices["core_rppd_unit"], (x, y)))
    if dummy:
        rect(cell, METAL1, x + 0.02, y - 0.43, x + UNIT_EDGE, y + UNIT_TOP + 0.43)


def resistor_array(cell, devices, channel, x0, y0):
    """rppd units of every string in column pairs, up one column and down the next."""
    strings = resistor_strings()
    info = {string[0]: string for string in strings}
    order = resistor_order(strings)
    rows = RESISTOR_ROWS
    dummy_columns = 2
    columns = 2 * len(order) + 2 * dummy_columns
    link = UNIT_PITCH_Y - 0.13

    def unit_xy(column, row):
        return x0 + column * UNIT_PITCH_X, y0 + (row + 1) * UNIT_PITCH_Y

    # dummy rows and columns around the array
    dummies = set()
    for column in range(columns):
        for row in (-1, rows):
            dummies.add((column, row))
    for column in list(range(dummy_columns)) + list(range(columns - dummy_columns, columns)):
        for row in range(rows):
            dummies.add((column, row))
    for column, row in dummies:
        rppd_unit(cell, devices, *unit_xy(column, row), dummy=True)

    for pair, (instance, index, count) in enumerate(order):
        _, units, top, _, _, _ = info[instance]
        left = dummy_columns + 2 * pair
        right = left + 1
        used = min(2 * rows, units - 2 * rows * index)
        for position in range(2 * rows):
            column, row = (left, position) if position < rows else (right, 2 * rows - 1 - position)
            rppd_unit(cell, devices, *unit_xy(column, row), dummy=position >= used)
            if position >= used:
                dummies.add((column, row))
        # links inside each column and across the top
        for position in range(used - 1):
            column, row = (left, position) if position < rows else (right, 2 * rows - 2 - position)
            x, y = unit_xy(column, row)
            if position == rows - 1:
                rect(cell, METAL1, x + 0.02, y + UNIT_TOP + 0.13, x + UNIT_PITCH_X + UNIT_EDGE, y + UNIT_TOP + 0.43)
            else:
                rect(cell, METAL1, x + 0.02, y + UNIT_TOP + 0.13, x + UNIT_EDGE, y + link)
        # start at the foot of the left column
        x, y = unit_xy(left, 0)
        square(cell, VIA1, x + UNIT_MIDDLE, y - 0.28, VIA)
        start = top if index == 0 else f"{instance}_jump{index}"
        channel.drop(start, x + UNIT_MIDDLE, y - 0.28 + 0.15)
        # end at the foot of the right column, over the dummies where the string stops short
        last = used - 1
        end = f"{instance}_rsil" if index == count - 1 else f"{instance}_jump{index + 1}"
        rx, _ = unit_xy(right, 0)
        if last < rows:
            x, y = unit_xy(left, last)
            square(cell, VIA1, x + UNIT_MIDDLE, y + UNIT_TOP + 0.28, VIA)
            rect(cell, METAL2, x + 0.1, y + UNIT_TOP + 0.13, rx + UNIT_EDGE - 0.08, y + UNIT_TOP + 0.43)
            channel.drop(end, rx + UNIT_MIDDLE, y + UNIT_TOP + 0.43)
        else:
            x, y = unit_xy(right, 2 * rows - 1 - last)
            square(cell, VIA1, x + UNIT_MIDDLE, y - 0.28, VIA)
            channel.drop(end, x + UNIT_MIDDLE, y - 0.28 + 0.15)

    # Dummies are tied to vss, because a floating dummy leaves a node that only gmin holds.
    # Every run of dummies in a column reaches a dummy row, and bars join both rows.
    for column in range(columns):
        row = -1
        while row <= rows:
            if (column, row) not in dummies:
                row += 1
                continue
            first = row
            while (column, row + 1) in dummies:
                row += 1
            x, y_first = unit_xy(column, first)
            _, y_last = unit_xy(column, row)
            rect(cell, METAL1, x + 0.02, y_first - 0.43, x + UNIT_EDGE, y_last + UNIT_TOP + 0.43)
            row += 1
    x_first, y_bottom = unit_xy(0, -1)
    x_last, y_high = unit_xy(columns - 1, rows)
    rect(cell, METAL1, x_first + 0.02, y_bottom - 0.43, x_last + UNIT_EDGE, y_bottom - 0.13)
    rect(cell, METAL1, x_first + 0.02, y_high + UNIT_TOP + 0.13, x_last + UNIT_EDGE, y_high + UNIT_TOP + 0.43)

    # substrate tie above, joined to the dummies' top bar at both ends
    x_left, _ = unit_xy(-1, 0)
    x_right, y_top = unit_xy(columns, rows + 1)
    ptap(cell, x_left - 0.5, y_top, x_right, y_top + 1.0)
    for x in (x_first, x_last):
        rect(cell, METAL1, x + 0.02, y_high + UNIT_TOP + 0.13, x + UNIT_EDGE, y_top + 0.5)
    square(cell, VIA1, x_left, y_top + 0.5, VIA)
    channel.drop("vss", x_left, y_top + 0.65)
    return x_right + 1.0


def rsil_block(cell, devices, channel, x0, y0):
    """rsil sections, each cut into equal segments joined head to head."""
    column = 0
    top = y0
    for instance, _, _, bottom, segment, count in resistor_strings():
        device = devices[rsil_name(segment)]
        heads = []
        for index in range(count):
            x = x0 + column * RSIL_PITCH_X
            cell.add(gdstk.Reference(device, (x, y0)))
            heads.append(x)
            column += 1
        for index in range(count - 1):
            x = heads[index]
            # odd joins at the top, even ones at the foot
            y = y0 + segment + 0.07 if index % 2 == 0 else y0 - 0.33
            rect(cell, METAL1, x + 0.02, y, x + RSIL_PITCH_X + core.RSIL_WIDTH_UM - 0.02, y + 0.26)
        # start at the foot of the first segment
        square(cell, VIA1, heads[0] + 0.22, y0 - 0.2, VIA)
        rect(cell, METAL2, heads[0] + 0.02, y0 - 0.35, heads[0] + 0.42, y0 - 0.05)
        channel.drop(f"{instance}_rsil", heads[0] + 0.22, y0 - 0.05)
        # end at the foot of the last, or brought down its right half from its top
        x = heads[-1]
        if count % 2 == 0:
            square(cell, VIA1, x + core.RSIL_WIDTH_UM - 0.25, y0 - 0.2, VIA)
            channel.drop(bottom, x + core.RSIL_WIDTH_UM - 0.25, y0 - 0.05)
        else:
            square(cell, VIA1, x + core.RSIL_WIDTH_UM - 0.19, y0 + segment + 0.2, VIA)
            channel.drop(bottom, x + core.RSIL_WIDTH_UM - 0.19, y0 + segment + 0.35)
        top = max(top, y0 + segment + 0.53)
        column += 1  # a gap column between sections

    right = x0 + column * RSIL_PITCH_X
    ptap(cell, x0 - 1.3, top + 0.5, right, top + 1.5)
    square(cell, VIA1, x0 - 0.8, top + 1.0, VIA)
    channel.drop("vss", x0 - 0.8, top + 1.15)
    return right + 1.0


# PMOS mirror


def mirror_order():
    """Units of M1 to M4 in a row, mirror symmetric, odd units in the middle."""
    halves, middle = [], []
    counts = {name: count for name, (_, count) in core.MIRROR_UNITS.items()}
    while any(count >= 2 for count in counts.values()):
        for name in counts:
            if counts[name] >= 2:
                halves.append(name)
                counts[name] -= 2
    middle = [name for name, count in counts.items() if count]
    return halves + middle + halves[::-1]


def mirror(cell, devices, channel, x0, y0):
    """Degenerated PMOS units in a row with dummies, their resistors in rows below."""
    pmos = devices["core_pmos"]
    resistor = devices["core_rppd_degeneration"]
    (px0, py0), (px1, py1) = pmos.bounding_box()
    width = core.MIRROR_WIDTH_UM
    activ = (0.0, 0.0, px1 - 0.31, width)  # Activ box of the PCell
    pitch = activ[2] + MIRROR_GAP
    units = ["dummy"] + mirror_order() + ["dummy"]
    active = [index for index, name in enumerate(units) if name != "dummy"]
    length = core.DEGENERATION_LENGTH_UM
    row_width = max(len(units) * pitch, length + 2.0)

    # resistor rows first, dummies at both ends
    resistor_rows = ["dummy"] + [units[index] for index in active] + ["dummy"]
    rx0 = x0 + 1.0
    rows_top = y0 + len(resistor_rows) * DEGENERATION_PITCH
    heads = {}
    for row, name in enumerate(resistor_rows):
        y = y0 + (len(resistor_rows) - 1 - row) * DEGENERATION_PITCH
        cell.add(gdstk.Reference(resistor, (rx0 + length, y), rotation=math.pi / 2))
        if name == "dummy":
            rect(cell, METAL1, rx0 - 0.43, y + 0.02, rx0 + length + 0.43, y + UNIT_EDGE)
        heads[row] = y
    # vdd bar over the left heads
    rect(cell, METAL1, rx0 - 0.43, y0 + 0.02, rx0 - 0.13, rows_top - DEGENERATION_PITCH + UNIT_EDGE)

    # source tracks between the resistors and the transistors
    track_top = rows_top + 0.6 * (len(active) + 1)
    mos_y = track_top + 1.5
    riser0 = rx0 + length + 1.2
    count = {}
    for order, index in enumerate(active):
        name = units[index]
        count[name] = count.get(name, 0) + 1
        x = x0 + index * pitch
        row = order + 1
        y_track = track_top - 0.6 * (order + 1)
        y_head = heads[row]
        riser = riser0 + 0.6 * order
        # resistor foot to its riser
        rect(cell, METAL1, rx0 + length + 0.13, y_head + UNIT_MIDDLE - 0.15, riser + 0.21, y_head + UNIT_MIDDLE + 0.15)
        via(cell, METAL1, METAL2, riser, y_head + UNIT_MIDDLE)
        rect(cell, METAL2, riser - TRACK / 2, y_head + UNIT_MIDDLE, riser + TRACK / 2, y_track)
        via(cell, METAL2, METAL3, riser, y_track)
        rect(cell, METAL3, x + 0.15, y_track - TRACK / 2, riser, y_track + TRACK / 2)
        via(cell, METAL2, METAL3, x + 0.15, y_track)
        # source up to the transistor
        rect(cell, METAL2, x + 0.15 - TRACK / 2, y_track, x + 0.15 + TRACK / 2, mos_y + width / 2 + 0.15)
        rect(cell, METAL1, x - 0.01, mos_y + width / 2 - 0.3, x + 0.31, mos_y + width / 2 + 0.3)
        square(cell, VIA1, x + 0.15, mos_y + width / 2, VIA)
        # drain down to the channel
        drain_x = x + activ[2] - 0.15
        rect(cell, METAL1, drain_x - 0.16, mos_y + width / 2 - 0.3, drain_x + 0.16, mos_y + width / 2 + 0.3)
        square(cell, VIA1, drain_x, mos_y + width / 2, VIA)
        channel.drop(core.MIRROR_UNITS[name][0], drain_x, mos_y + width / 2 + 0.15)

    # transistors, gate contacts and dummies
    gate_y = mos_y + width + 0.43
    for index, name in enumerate(units):
        x = x0 + index * pitch
        cell.add(gdstk.Reference(pmos, (x, mos_y)))
        rect(cell, GATPOLY, x + 0.34, mos_y + width, x + activ[2] - 0.34, gate_y + 0.25)
        contacts_x = int((activ[2] - 0.68 - 0.3) / 0.36)
        for number in range(contacts_x):
            square(cell, CONT, x + 0.5 + 0.08 + number * 0.36, gate_y, 0.16)
        if name == "dummy":
            rect(cell, METAL1, x + 0.07, mos_y, x + activ[2] - 0.07, gate_y + 1.5)
    first, last = x0 + active[0] * pitch, x0 + active[-1] * pitch
    rect(cell, METAL1, first + 0.34, gate_y - 0.13, last + activ[2] - 0.34, gate_y + 0.13)
    gate_drop = first + activ[2] + MIRROR_GAP / 2
    square(cell, VIA1, gate_drop, gate_y, VIA)
    channel.drop("vg", gate_drop, gate_y + 0.1)

    # well tie above the gates, and one well over the row
    tie_y = gate_y + 0.9
    right = x0 + len(units) * pitch
    ntap(cell, x0 - 1.5, tie_y, right, tie_y + 1.0)
    rect(cell, NWELL, x0 - 2.0, mos_y - 1.0, right + 0.5, tie_y + 1.5)
    vdd_x = x0 - 1.0
    square(cell, VIA1, vdd_x, tie_y + 0.5, VIA)
    rect(cell, METAL1, vdd_x - 0.2, y0 + 0.1, rx0 - 0.13, y0 + 0.4)
    square(cell, VIA1, vdd_x, y0 + 0.25, VIA)
    channel.drop("vdd", vdd_x, tie_y + 0.65)

    # substrate tie under the resistors
    ptap(cell, x0 - 3.0, y0 - 1.6, max(right, riser0 + 0.6 * len(active)), y0 - 0.6)
    square(cell, VIA1, x0 - 2.5, y0 - 1.1, VIA)
    channel.drop("vss", x0 - 2.5, y0 - 0.95)
    return max(right, riser0 + 0.6 * len(active)) + 1.0


def build(out):
    library = gdstk.Library("vitane_core", unit=1e-6, precision=5e-9)
    devices = make_devices(library)
    top = gdstk.Cell("vitane_core")
    library.add(top)
    channel = Channel()

    print("drawing the npn array")
    right, bottom = npn_array(top, devices, channel, 0.0, 0.0)
    print("drawing the resistor array")
    right = resistor_array(top, devices, channel, right + 2.0, bottom + 2.0)
    right = rsil_block(top, devices, channel, right + 2.0, bottom + 2.5)
    print("drawing the mirror")
    right = mirror(top, devices, channel, right + 4.0, bottom + 3.0)
    print("drawing the channel")
    channel.draw(top, -6.0, right, bottom)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "vitane_core.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
