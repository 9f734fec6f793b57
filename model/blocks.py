"""Vitane block-bench readers"""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model.core import Core, Diode, ModelError

# deck templates of the block benches
DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"

# port voltage at which the diodes are off, for the resistors
RESISTOR_PORT_V = 0.1
# port voltage for R3, near vref
R3_PORT_V = 0.6
# R1's current range at which its value is read
R1_CURRENT_RANGE_A = (0.3e-6, 5e-6)
# least diode current kept in a table
DIODE_FLOOR_A = 1e-10
# how far the op-amp's out may sit from its target
OUT_TOLERANCE_V = 2e-3


def read_table(path, columns):
    """A wrdata file with its vector names, as an array of rows"""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} is missing, so its block bench did not finish")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path.name} holds no data")
    names = lines[0].split()
    if len(names) != columns:
        raise ModelError(f"{path.name} has {len(names)} columns, not {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise ModelError(f"{path.name} line {number} has {len(fields)} fields, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path.name} line {number} is not numeric: {line.strip()}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path.name} holds a value that is not finite")
    return table


def split_by_temperature(table, temperatures, path_name):
    """Rows of a sweep nested inside a temperature sweep, one block for each temperature"""
    count = len(temperatures)
    if len(table) % count:
        raise ModelError(f"{path_name} has {len(table)} rows, not a multiple of {count} temperatures")
    blocks = table.reshape(count, len(table) // count, table.shape[1])
    if not np.allclose(blocks[:, :, 0], blocks[0, :, 0]):
        raise ModelError(f"{path_name}'s sweep does not repeat at each temperature")
    return blocks


def nearest(values, target):
    index = int(np.argmin(np.abs(values - target)))
    if abs(values[index] - target) > 1e-6:
        raise ModelError(f"the sweep has no point at {target} V")
    return index


@dataclass
class Ports:
    """Diodes and resistors at one temperature, from the core with its mirror off, and the port
    currents they were read from"""
    core: Core
    volts: np.ndarray
    into_va: np.ndarray
    into_vb: np.ndarray
    into_vref: np.ndarray

    def impedance(self, node, voltage):
        """Small-signal impedance of va, vb or vref to ground at a voltage, mirror off"""
        current = {"va": self.into_va, "vb": self.into_vb, "vref": self.into_vref}[node]
        return 1 / float(np.interp(voltage, self.volts, np.gradient(current, self.volts)))


def read_ports(resistor_path, port_path, temperatures):
    """resistors.txt at 0.1 V against temperature, and ports.txt swept, each with the currents into
    va, vb and vref and Q2's voltage"""
    resistors = read_table(resistor_path, 5)
    if len(resistors) != len(temperatures) or not np.allclose(resistors[:, 0], temperatures):
        raise ModelError(f"{Path(resistor_path).name} does not hold the {len(temperatures)} temperatures asked for")
    table = read_table(port_path, 5)
    result = []
    for low, block in zip(resistors, split_by_temperature(table, temperatures, Path(port_path).name)):
        temp_c, low_va, low_vb, _, low_q2 = low
        volts, into_va, into_vb, into_vref, q2 = block.T
        r2a = RESISTOR_PORT_V / low_va
        r3_point = nearest(volts, R3_PORT_V)
        r3 = volts[r3_point] / into_vref[r3_point]
        # R1 where it carries current, then R2B less what R1 takes at the low point
        r1_current = into_vb - volts * low_vb / RESISTOR_PORT_V
        window = (r1_current > R1_CURRENT_RANGE_A[0]) & (r1_current < R1_CURRENT_RANGE_A[1])
        if window.sum() < 3:
            raise ModelError(f"{Path(port_path).name} at {temp_c:g} C reaches too few points of R1 current")
        r1 = float(np.median((volts[window] - q2[window]) / r1_current[window]))
        r2b = RESISTOR_PORT_V / (low_vb - (RESISTOR_PORT_V - low_q2) / r1)
        q1_current = into_va - volts / r2a
        q2_current = into_vb - volts / r2b
        q1_keep = q1_current > DIODE_FLOOR_A
        q2_keep = q2_current > DIODE_FLOOR_A
        core = Core(temp_c, Diode(q1_current[q1_keep], volts[q1_keep]),
                    Diode(q2_current[q2_keep], q2[q2_keep]), r1, r2a, r2b, r3)
        result.append(Ports(core, volts, into_va, into_vb, into_vref))
    return result


@dataclass
class Mirror:
    """Branch currents against the gate, each drain on its own diode or resistor, at one temperature"""
    temp_c: float
    gate: np.ndarray
    m1: np.ndarray
    m2: np.ndarray
    m3: np.ndarray
    m4: np.ndarray

    def at_current(self, current):
        """gate, k1, k3, M4's current and the small-signal k1 and k3 where M2 carries a current"""
        order = np.argsort(self.m2)
        if not self.m2[order][0] < current < self.m2[order][-1]:
            raise ModelError(f"M2 current {current:.3g} A lies outside the gate sweep at {self.temp_c:g} C")
        gate = np.interp(current, self.m2[order], self.gate[order])
        pick = lambda values: float(np.interp(gate, self.gate, values))
        m2_slope = np.gradient(self.m2, self.gate)
        return {
            "gate": float(gate),
            "k1": pick(self.m1) / current,
            "k3": pick(self.m3) / current,
            "m4": pick(self.m4),
            "k1_small": pick(np.gradient(self.m1, self.gate)) / pick(m2_slope),
            "k3_small": pick(np.gradient(self.m3, self.gate)) / pick(m2_slope),
        }


def read_mirror(path, temperatures):
    """mirror.txt: gate, va, vb, vref, and the M1, M2, M3 and M4 currents"""
    table = read_table(path, 8)
    result = []
    for temp_c, block in zip(temperatures, split_by_temperature(table, temperatures, Path(path).name)):
        gate, _, _, _, m1, m2, m3, m4 = block.T
        if np.any(np.diff(m2) >= 0):
            raise ModelError(f"mirror.txt at {temp_c:g} C: M2's current does not fall as the gate rises")
        result.append(Mirror(temp_c, gate, m1, m2, m3, m4))
    return result


@dataclass
class Opamp:
    temp_c: float
    offset: float
    input_current_a: float
    input_current_b: float


def read_opamp(path, temperatures, targets):
    """opamp_offset.txt: temperature, offset, inp and inn currents, out"""
    table = read_table(path, 5)
    if len(table) != len(temperatures) or not np.allclose(table[:, 0], temperatures):
        raise ModelError(f"{Path(path).name} does not hold the {len(temperatures)} temperatures asked for")
    result = []
    for (temp_c, offset, into_inp, into_inn, out), target in zip(table, targets):
        # the bounded servo leaves out below its target by about the offset
        if abs(out - target) > OUT_TOLERANCE_V:
            raise ModelError(f"the op-amp's servo left out at {out:.4f} V against {target:.4f} V at {temp_c:g} C")
        result.append(Opamp(temp_c, offset, into_inn, into_inp))
    return result


def core_at(ports, mirror_point=None, opamp=None):
    """A Core from the block parameters at one temperature"""
    core = replace(ports.core)
    if mirror_point:
        core.k1, core.k3 = mirror_point["k1"], mirror_point["k3"]
    if opamp:
        core.offset = opamp.offset
        core.input_current_a = opamp.input_current_a
        core.input_current_b = opamp.input_current_b
    return core
