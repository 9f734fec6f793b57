#!/usr/bin/env python3
"""Vitane core netlist writer."""

import argparse
from pathlib import Path

# rppd unit, 0.5 x 1 um, about 648 ohm at 27 C typical
UNIT_WIDTH_UM = 0.5
UNIT_LENGTH_UM = 1.0
UNIT_OHM = 648.2

# rsil section, 7 ohm/sq, 8.84 ohm of contact heads at 1 um width
RSIL_WIDTH_UM = 1.0
RSIL_EFFECTIVE_WIDTH_UM = 1.01
RSIL_SHEET_OHM = 7.0
RSIL_HEADS_OHM = 8.84

# Share of rsil in every resistor, set on the resistor drift bench for a flat pair at typical.
RSIL_FRACTION = 0.0223

# Unit counts
R1_UNITS = 64
R2_UNITS = 525
R2_TAP_FRACTION = 0.7
R3_MAIN_UNITS = 185
TRIM_UNITS = (16, 8, 4, 2, 1)

Q1_UNITS = 16
Q2_UNITS = 128

# PMOS mirror unit and its degeneration, sized for noise
MIRROR_WIDTH_UM = 16.0
MIRROR_LENGTH_UM = 8.0
DEGENERATION_LENGTH_UM = 224.0
MIRROR_UNITS = {"m1": ("va", 2), "m2": ("vb", 2), "m3": ("vref", 3), "m4": ("ibn", 1)}

PORTS = "vdd vss vg va vb vref ibn va_tap r3_4 r3_3 r3_2 r3_1 r3_0"


def rsil_length_um(units):
    """Length of the rsil section that makes up RSIL_FRACTION of a string of units."""
    target = RSIL_FRACTION * units * UNIT_OHM
    length = (target - RSIL_HEADS_OHM) / RSIL_SHEET_OHM * RSIL_EFFECTIVE_WIDTH_UM
    if length < 0.5:
        raise ValueError(f"rsil section for {units} units is shorter than 0.5 um")
    return length


def resistor(name, units):
    """Subcircuit of a series string of rppd units with its rsil section at the bottom."""
    lines = [f".subckt vitane_core_{name} top bottom vss"]
    node = "top"
    for index in range(1, units + 1):
        below = f"unit_{index:03d}"
        lines.append(f"x{index:03d} {node} {below} vss rppd w={UNIT_WIDTH_UM}u l={UNIT_LENGTH_UM}u")
        node = below
    lines.append(f"xrsil {node} bottom vss rsil w={RSIL_WIDTH_UM}u l={rsil_length_um(units):.3f}u")
    lines.append(f".ends vitane_core_{name}")
    return lines


def diode_array(name, anode, units):
    lines = []
    for index in range(1, units + 1):
        lines.append(f"x{name}_{index:03d} {anode} {anode} vss vss npn13G2 Nx=1 selft=0")
    return lines


def mirror():
    lines = []
    for name, (drain, count) in MIRROR_UNITS.items():
        for index in range(1, count + 1):
            source = f"{name}_source_{index}"
            lines.append(
                f"x{name}_{index} {drain} vg {source} vdd sg13_lv_pmos"
                f" w={MIRROR_WIDTH_UM}u l={MIRROR_LENGTH_UM}u ng=1"
            )
            lines.append(
                f"x{name}_degeneration_{index} vdd {source} vss rppd"
                f" w={UNIT_WIDTH_UM}u l={DEGENERATION_LENGTH_UM}u"
            )
    return lines


def resistor_table():
    """Name, unit count and reason of every resistor subcircuit."""
    r2_lower = round(R2_TAP_FRACTION * R2_UNITS)
    table = [
        ("r1", R1_UNITS, "delta-VBE over 1.3 uA of diode current"),
        ("r2_upper", R2_UNITS - r2_lower, "R2 above the start-up tap"),
        ("r2_lower", r2_lower, "R2 below the tap, 0.7 of R2"),
        ("r3_main", R3_MAIN_UNITS, "R3 above the trim, 200 units in all at code 10000"),
    ]
    for bit, units in zip(range(4, -1, -1), TRIM_UNITS):
        table.append((f"r3_bit{bit}", units, f"trim bit {bit}, one unit is 0.5 % of vref"))
    return table


def netlist():
    lines = [
        "* Vitane core, typed out by ip/vitane_core.py",
        "",
        f"* Every resistor is a string of {UNIT_WIDTH_UM} x {UNIT_LENGTH_UM} um rppd units, each near -68 ppm/K",
        f"* through its heads, with {RSIL_FRACTION * 100:.2f} % of its value in rsil at the bottom for a flat pair.",
        f"* The rsil is {RSIL_WIDTH_UM} um wide so that the one-unit segment's section still clears its",
        "* contact heads. Every section is cut to the same share, so ratios and drift match.",
    ]
    for name, units, reason in resistor_table():
        lines += ["", f"* {name}, {units} units, {reason}"]
        lines += resistor(name, units)

    lines += [
        "",
        f".subckt vitane_core {PORTS}",
        "",
        "* PMOS mirror, 1.5 uA a unit",
        f"* Units are {MIRROR_WIDTH_UM} / {MIRROR_LENGTH_UM} um, four times the first cut's area, with about 1 pF of gate",
        f"* each. Each source has {DEGENERATION_LENGTH_UM} um of rppd, about 117 kohm and 175 mV. The wide unit",
        "* sits nearer weak inversion, so its saturation voltage falls to 0.18 V, and M3, whose drain sits",
        "* at vref, keeps 0.13 V above it at ff, 1.08 V, 85 C, where the 8 / 8 um unit kept 0.11 V. That",
        "* margin sets the supply rejection there. The longer degeneration gives back part of the gate",
        "* voltage that the width saves, so vg sits 42 mV higher than with the 8 / 8 um unit rather than",
        "* 70 mV, which keeps the start-up's xzero, whose gate is on vg and source on vref, further off.",
        "* The degeneration and the area also take the noise current down.",
    ]
    lines += mirror()

    lines += [
        "",
        f"* Q1, {Q1_UNITS} units, separate instances for their own mismatch draws",
        "* Each npn13G2 is a diode with base and collector on the anode and the emitter on vss.",
        "* Self-heating is off because at under 0.1 uA a unit it is negligible, and its thermal",
        "* node stalls the transient at zero current during the supply ramp.",
    ]
    lines += diode_array("q1", "va", Q1_UNITS)
    lines += ["", f"* Q2, {Q2_UNITS} units, 8 times Q1"]
    lines += diode_array("q2", "q2", Q2_UNITS)

    lines += [
        "",
        "* Resistors",
        "xr1 vb q2 vss vitane_core_r1",
        "xr2a_upper va va_tap vss vitane_core_r2_upper",
        "xr2a_lower va_tap vss vss vitane_core_r2_lower",
        "xr2b_upper vb r2b_tap vss vitane_core_r2_upper",
        "xr2b_lower r2b_tap vss vss vitane_core_r2_lower",
        "xr3_main vref r3_4 vss vitane_core_r3_main",
        "xr3_bit4 r3_4 r3_3 vss vitane_core_r3_bit4",
        "xr3_bit3 r3_3 r3_2 vss vitane_core_r3_bit3",
        "xr3_bit2 r3_2 r3_1 vss vitane_core_r3_bit2",
        "xr3_bit1 r3_1 r3_0 vss vitane_core_r3_bit1",
        "xr3_bit0 r3_0 vss vss vitane_core_r3_bit0",
        "",
        ".ends vitane_core",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).with_name("vitane_core.spice")))
    arguments = parser.parse_args()

    print(f"writing {arguments.out}")
    text = netlist()
    Path(arguments.out).write_text(text)
    print(f"wrote {text.count(chr(10))} lines")


if __name__ == "__main__":
    main()
