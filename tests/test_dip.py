"""Rail-dip recovery"""

import numpy as np
import pytest

from measure.dip import DIP_START_S as START, recovery
from measure.traces import TraceError


def dipped_rail(time, top, floor, dip_s, edge_s=1e-6):
    """A 10 us ramp to top, then a dip to floor at the bench's dip start for dip_s."""
    points_t = [0, 10e-6, START, START + edge_s, START + edge_s + dip_s, START + 2 * edge_s + dip_s]
    points_v = [0, top, top, floor, floor, top]
    return np.interp(time, points_t, points_v)


def test_recovery_of_a_known_exponential():
    print("dip test: recovery of a known exponential after a dip to 0 V")
    time = np.linspace(0, START + 500e-6, 80001)
    source = dipped_rail(time, 1.2, 0.0, 10e-6)
    start, tau = START + 20e-6, 5e-6
    vref = np.where(time < START, 0.6, np.where(time < start, 0.0, 0.6 * (1 - np.exp(-(time - start) / tau))))
    crossing = START + 11e-6 + 1.08 / 1.2 * 1e-6
    seconds, shift = recovery(time, vref, source)
    assert seconds == pytest.approx(start + tau * np.log(100) - crossing, rel=1e-3)
    assert shift == pytest.approx(0.0, abs=1e-6)


def test_recovery_counts_from_the_return_on_slow_edges():
    print("dip test: recovery after a dip to 0.5 V with 10 us edges")
    time = np.linspace(0, START + 600e-6, 90001)
    source = dipped_rail(time, 1.2, 0.5, 100e-6, edge_s=10e-6)
    start, tau = START + 120e-6, 4e-6
    vref = np.where(time < START, 0.6, np.where(time < start, 0.3, 0.6 - 0.3 * np.exp(-(time - start) / tau)))
    # the return passes 1.08 V 110 us after the start plus the fraction of its 10 us edge
    crossing = START + 110e-6 + (1.08 - 0.5) / (1.2 - 0.5) * 10e-6
    seconds, _ = recovery(time, vref, source)
    assert seconds == pytest.approx(start + tau * np.log(50) - crossing, rel=1e-3)


@pytest.mark.parametrize("before, after", [(0.600, 0.603), (0.603, 0.600)])
def test_shift_takes_its_sign_from_the_change(before, after):
    print(f"dip test: vref from {before} V to {after} V")
    time = np.linspace(0, START + 500e-6, 8001)
    source = dipped_rail(time, 1.2, 0.9, 100e-6)
    vref = np.where(time < START, before, after)
    seconds, shift = recovery(time, vref, source)
    assert shift == pytest.approx(after - before, abs=1e-9)


def test_a_reference_that_stays_down_fails_the_window():
    print("dip test: vref that never returns")
    time = np.linspace(0, START + 500e-6, 8001)
    source = dipped_rail(time, 1.2, 0.0, 10e-6)
    vref = np.where(time < START, 0.6, 0.0)
    seconds, _ = recovery(time, vref, source)
    assert seconds > 100e-6


def test_a_trace_without_the_dip_fails():
    print("dip test: trace that ends before the dip")
    time = np.linspace(0, START - 50e-6, 2501)
    source = np.full_like(time, 1.2)
    with pytest.raises(TraceError):
        recovery(time, np.full_like(time, 0.6), source)
