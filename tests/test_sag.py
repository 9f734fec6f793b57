"""Kicks during a rail sag, and the comparator's thresholds"""

import numpy as np
import pytest

from measure.comparator import thresholds
from measure.sag import crossings, sag_figures
from measure.traces import TraceError


def kick_trace(time, rail, edges):
    """A kick_gate that starts high and toggles at each time in edges."""
    state = np.ones_like(time)
    for edge in edges:
        state = np.where(time >= edge, 1 - state, state)
    return state * rail


def test_crossings_of_a_known_square():
    print("sag test: two rises and two falls at known times")
    time = np.linspace(0, 1e-3, 10001)
    rail = np.full_like(time, 1.0)
    signal = kick_trace(time, rail, [100e-6, 400e-6, 500e-6, 800e-6])
    rising, falling = crossings(time, signal, rail)
    assert rising == pytest.approx([400e-6, 800e-6], abs=2e-7)
    assert falling == pytest.approx([100e-6, 500e-6], abs=2e-7)


def test_one_kick_in_the_sag_with_ready_at_vss():
    print("sag test: a release at power-up, one kick in the sag, ready ends at vss")
    time = np.linspace(0, 2e-3, 20001)
    rail = np.interp(time, [0, 100e-6, 300e-6, 600e-6, 2e-3], [0, 1.08, 1.08, 0.82, 0.82])
    kick = kick_trace(time, rail, [50e-6, 900e-6])
    ready = rail - kick
    kicks, changes, at_rail, end_ready = sag_figures(time, rail, kick, ready)
    assert (kicks, changes, at_rail) == (1, 1, True)
    assert end_ready == pytest.approx(0.0, abs=1e-9)


def test_a_cycling_start_up_counts_every_kick():
    print("sag test: three kicks and their releases in the sag")
    time = np.linspace(0, 2e-3, 20001)
    rail = np.full_like(time, 0.9)
    kick = kick_trace(time, rail, [50e-6, 700e-6, 900e-6, 1.1e-3, 1.3e-3, 1.5e-3, 1.7e-3])
    kicks, changes, _, _ = sag_figures(time, rail, kick, rail - kick)
    assert (kicks, changes) == (3, 6)


@pytest.mark.parametrize("ready_end, expected", [(0.45, False), (0.85, True), (0.05, True), (0.7, False)])
def test_ready_between_the_rails_is_not_at_a_rail(ready_end, expected):
    print(f"sag test: ready ends at {ready_end} V on a 0.9 V rail")
    time = np.linspace(0, 1e-3, 1001)
    rail = np.full_like(time, 0.9)
    kick = kick_trace(time, rail, [50e-6])
    ready = np.full_like(time, ready_end)
    assert sag_figures(time, rail, kick, ready)[2] is expected


def test_a_trace_that_ends_before_the_sag_fails():
    print("sag test: trace that ends at 250 us")
    time = np.linspace(0, 250e-6, 251)
    rail = np.full_like(time, 1.2)
    with pytest.raises(TraceError):
        sag_figures(time, rail, rail, rail)


def sweep(time):
    """vref - va_tap falling from 0.2 V at 1 mV/us from 100 us, rising again from 400 us."""
    return np.where(time < 400e-6, 0.2 - 1e3 * np.clip(time - 100e-6, 0, None), -0.1 + 1e3 * (time - 400e-6))


def test_thresholds_read_at_the_kick_edges():
    print("comparator test: re-arm at 15 mV and release at 40 mV of a known sweep")
    time = np.linspace(0, 750e-6, 7501)
    difference = sweep(time)
    rail = np.full_like(time, 1.08)
    # the kick comes on where the sweep passes 15 mV going down, and lets go at 40 mV going up
    on, off = 100e-6 + 0.185e-3, 400e-6 + 0.140e-3
    kick = np.where((time >= on) & (time < off), 1.08, 0.0)
    rearm, release = thresholds(time, difference, kick, rail)
    assert rearm == pytest.approx(0.015, abs=2e-4)
    assert release == pytest.approx(0.040, abs=2e-4)


def test_power_up_kick_before_the_sweep_is_left_out():
    print("comparator test: the power-up kick before 100 us does not count as a re-arm")
    time = np.linspace(0, 750e-6, 7501)
    difference = sweep(time)
    rail = np.full_like(time, 1.08)
    kick = np.where(time < 20e-6, 1.08, 0.0)
    with pytest.raises(TraceError):
        thresholds(time, difference, kick, rail)


def test_a_kick_that_never_lets_go_fails():
    print("comparator test: the kick stays on after the re-arm")
    time = np.linspace(0, 750e-6, 7501)
    rail = np.full_like(time, 1.08)
    kick = np.where(time >= 300e-6, 1.08, 0.0)
    with pytest.raises(TraceError):
        thresholds(time, sweep(time), kick, rail)
