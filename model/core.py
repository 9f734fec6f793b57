"""Vitane core equations"""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS_ZERO = 273.15

# R3 units at each trim code
# R3 is 185 units above the trim and segments of 16, 8, 4, 2 and 1 units, and a 1 in the code
# shorts its segment, so code c leaves 216 - c units. Code 10000 (16) is the untrimmed 200.
R3_FIXED_UNITS = 185
R3_SEGMENT_UNITS = 31
UNTRIMMED_CODE = 16
TRIM_CODES = np.arange(32)


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c) + CELSIUS_ZERO) / CHARGE


@dataclass
class Diode:
    """A diode array's voltage against its current at one temperature, from a block bench"""
    current: np.ndarray
    voltage: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.current)
        self.current = np.asarray(self.current, float)[order]
        self.voltage = np.asarray(self.voltage, float)[order]
        if len(self.current) < 4 or self.current[0] <= 0:
            raise ModelError("a diode table needs at least four points of positive current")
        if np.any(np.diff(self.voltage) <= 0):
            raise ModelError("a diode table's voltage must rise with its current")

    def vbe(self, current):
        """VBE at a current, interpolated in log current"""
        current = np.asarray(current, float)
        if np.any(current < self.current[0]) or np.any(current > self.current[-1]):
            raise ModelError(f"current {current} A lies outside the diode table "
                             f"({self.current[0]:.3g} to {self.current[-1]:.3g} A)")
        return np.interp(np.log(current), np.log(self.current), self.voltage)


@dataclass
class Core:
    """Block parameters at one temperature"""
    temp_c: float
    q1: Diode
    q2: Diode
    r1: float
    r2a: float
    r2b: float
    r3: float
    k1: float = 1.0             # M1 / M2
    k3: float = 1.5             # M3 / M2
    offset: float = 0.0         # op-amp input offset, inp - inn, that is vb - va
    input_current_a: float = 0.0  # op-amp input current taken from va
    input_current_b: float = 0.0  # op-amp input current taken from vb
    vbe1_shift: float = 0.0     # mismatch in series with Q1
    vbe2_shift: float = 0.0     # mismatch in series with Q2


@dataclass
class Solution:
    temp_c: float
    va: float
    vb: float
    vbe1: float
    vbe2: float
    delta_vbe: float
    current: float      # M2, into vb
    vref: float


def branch_current(delta_vbe, vbe, r1, r2):
    """The PTAT and CTAT parts of a branch current"""
    return delta_vbe / r1 + vbe / r2


def output_voltage(k, r3, current):
    """VREF = k R3 I"""
    return k * r3 * current


def _q2_residual(core, q2_current):
    """Q1's VBE less va, for a trial current in Q2 and R1"""
    vbe2 = core.q2.vbe(q2_current) + core.vbe2_shift
    vb = vbe2 + core.r1 * q2_current
    current = vb / core.r2b + q2_current + core.input_current_b
    va = vb - core.offset
    q1_current = core.k1 * current - va / core.r2a - core.input_current_a
    if q1_current <= core.q1.current[0]:
        return -1.0
    return core.q1.vbe(min(q1_current, core.q1.current[-1])) + core.vbe1_shift - va


def solve(core, iterations=200):
    """The locked operating point, by bisection on Q2's current

    Q1's VBE less va falls through zero at lock as Q2's current rises. Near zero current it may
    be negative too, where mismatch starves Q1, so the bracket is the crossing at the highest
    current on a grid over the diode table, which is the locked state and never the other one.
    """
    grid = np.geomspace(core.q2.current[0] * 1.0001, core.q2.current[-1] * 0.9999, 400)
    residual = np.array([_q2_residual(core, current) for current in grid])
    falls = np.nonzero((residual[:-1] > 0) & (residual[1:] <= 0))[0]
    if not len(falls):
        raise ModelError(f"no locked state within the diode tables at {core.temp_c:g} C")
    low, high = grid[falls[-1]], grid[falls[-1] + 1]
    for _ in range(iterations):
        middle = np.sqrt(low * high)
        if _q2_residual(core, middle) > 0:
            low = middle
        else:
            high = middle
        if high / low - 1 < 1e-13:
            break
    q2_current = np.sqrt(low * high)
    vbe2 = float(core.q2.vbe(q2_current)) + core.vbe2_shift
    vb = vbe2 + core.r1 * q2_current
    va = vb - core.offset
    vbe1 = va
    delta_vbe = vbe1 - vbe2
    # the architecture's equation, with the offset and input currents the op-amp adds
    current = branch_current(delta_vbe + core.offset, vbe1 + core.offset, core.r1, core.r2b) \
        + core.input_current_b
    vref = output_voltage(core.k3, core.r3, current)
    return Solution(core.temp_c, va, vb, vbe1, vbe2, delta_vbe, current, vref)


def trimmed(vref_untrimmed, code):
    """VREF at a trim code, from its value at 10000"""
    units = R3_FIXED_UNITS + R3_SEGMENT_UNITS - np.asarray(code)
    return vref_untrimmed * units / (R3_FIXED_UNITS + R3_SEGMENT_UNITS - UNTRIMMED_CODE)


def best_trim(vref_untrimmed, target=0.6):
    """The code nearest the target, and VREF there"""
    table = trimmed(np.asarray(vref_untrimmed)[..., None], TRIM_CODES)
    code = np.argmin(np.abs(table - target), axis=-1)
    return code, np.take_along_axis(table, code[..., None], axis=-1)[..., 0]
