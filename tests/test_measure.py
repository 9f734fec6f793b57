"""Bench measurements: settling, box drift, loop gain"""

import numpy as np
import pytest

from measure.drift import box_drift
from measure.loop import NO_MARGIN_DEG, gain_at, loop_gain, phase_margin, wrapped
from measure.settle import settle_time
from measure.traces import TraceError, read_columns


def ramp(time, ramp_s, top):
    return np.clip(time / ramp_s, 0, 1) * top


# settling

def test_settle_of_a_known_exponential():
    print("measure test: settling of a known exponential")
    time = np.linspace(0, 410e-6, 41001)
    source = ramp(time, 10e-6, 1.2)
    crossing = 9e-6
    start, tau = 20e-6, 5e-6
    vref = np.where(time < start, 0.0, 0.6 * (1 - np.exp(-(time - start) / tau)))
    expected = start + tau * np.log(100) - crossing
    assert settle_time(time, vref, source) == pytest.approx(expected, rel=1e-3)


def test_settle_from_above_and_ringing():
    print("measure test: settling from above")
    time = np.linspace(0, 500e-6, 50001)
    source = ramp(time, 10e-6, 1.08)
    vref = 0.6 + 0.1 * np.exp(-time / 20e-6) * np.cos(2 * np.pi * time / 30e-6)
    result = settle_time(time, vref, source)
    assert 25e-6 < result < 47e-6
    outside = np.abs(vref - vref[-1]) > 0.006
    assert np.nonzero(outside)[0][-1] * 1e-8 - 10e-6 == pytest.approx(result, abs=0.1e-6)


@pytest.mark.parametrize("level", [0.0, 0.30])
def test_settle_of_a_static_trace_is_the_whole_span(level):
    print(f"measure test: vref held at {level} V")
    time = np.linspace(0, 10.4e-3, 10401)
    source = ramp(time, 10e-3, 1.2)
    vref = np.full_like(time, level)
    assert settle_time(time, vref, source) == pytest.approx(10.4e-3)


def test_settled_before_the_crossing_is_zero():
    print("measure test: settled before the crossing")
    time = np.linspace(0, 10.4e-3, 10401)
    source = ramp(time, 10e-3, 1.2)
    vref = np.where(time < 5e-3, 0.0, 0.6)
    assert settle_time(time, vref, source) == 0.0


def test_settle_needs_a_crossing_and_enough_run():
    print("measure test: no crossing, short run")
    time = np.linspace(0, 400e-6, 401)
    with pytest.raises(TraceError):
        settle_time(time, np.full_like(time, 0.6), ramp(time, 10e-6, 1.0))
    with pytest.raises(TraceError):
        settle_time(time, np.full_like(time, 0.6), ramp(time, 350e-6, 1.2))


def test_garbled_and_missing_traces_fail(tmp_path):
    print("measure test: garbled and missing traces")
    with pytest.raises(TraceError):
        read_columns(tmp_path / "absent.txt", 3)
    path = tmp_path / "startup.txt"
    path.write_text(" time v(vref) v(supply)\n 0 0 0\n 1e-6 0.1 nan\n 2e-6 0.2 0.2\n")
    with pytest.raises(TraceError):
        read_columns(path, 3)
    path.write_text(" time v(vref) v(supply)\n 0 0 0\n 1e-6 0.1\n 2e-6 0.2 0.2\n")
    with pytest.raises(TraceError):
        read_columns(path, 3)
    path.write_text(" time v(vref) v(supply)\n 0 0 0\n 1e-6 0.1 x\n 2e-6 0.2 0.2\n")
    with pytest.raises(TraceError):
        read_columns(path, 3)


# box drift

def test_box_drift_of_a_linear_trace():
    print("measure test: box drift of a known slope")
    temp = np.linspace(-20, 85, 22)
    vref = 0.6 * (1 + 40e-6 * (temp - 27))
    assert box_drift(temp, vref) == pytest.approx(40.0, rel=2e-3)
    assert box_drift(temp, vref[::-1]) == pytest.approx(40.0, rel=2e-3)


def test_box_drift_of_a_curved_trace():
    print("measure test: box drift of a parabola")
    temp = np.linspace(-20, 85, 211)
    vref = 0.6 - 1e-6 * (temp - 32.5) ** 2
    expected = 1e-6 * 52.5 ** 2 / (vref.mean() * 105) * 1e6
    assert box_drift(temp, vref) == pytest.approx(expected, rel=1e-6)


def test_box_drift_refuses_a_short_sweep_or_a_wrong_state():
    print("measure test: short sweep and unlocked operating point")
    temp = np.linspace(0, 85, 18)
    with pytest.raises(TraceError):
        box_drift(temp, np.full_like(temp, 0.6))
    temp = np.linspace(-20, 85, 22)
    vref = np.full_like(temp, 0.6)
    vref[3] = 0.30
    with pytest.raises(TraceError):
        box_drift(temp, vref)


# loop gain

def probe_responses(gain, load=0.2 + 0.1j):
    """Probe voltages and currents of a unilateral loop whose return ratio is gain"""
    forward = gain * (1 + load)
    voltage_y = 1 / (1 + forward + load)
    voltage_x = voltage_y - 1
    current_y = 1 / (1 + (1 + forward) / load)
    return voltage_x, voltage_y, 1 - current_y


def two_pole_margin(dc_gain, first, second):
    frequency = np.logspace(0, 9, 200001)
    magnitude = dc_gain / np.abs((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    crossover = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))


def test_loop_gain_recovers_the_return_ratio():
    print("measure test: Tian combination of the two injections")
    frequency = np.logspace(0, 8, 801)
    gain = 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e6))
    result = loop_gain(*probe_responses(gain))
    assert np.allclose(result, gain, rtol=1e-9)
    assert gain_at(frequency, result, 1e3) == pytest.approx(20 * np.log10(abs(gain[300])), abs=0.01)


def test_phase_margin_of_a_two_pole_loop():
    print("measure test: phase margin of a two-pole loop")
    frequency = np.logspace(0, 8, 1601)
    gain = 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))
    margin, crossover = phase_margin(frequency, loop_gain(*probe_responses(gain)))
    assert margin == pytest.approx(two_pole_margin(1000, 100, 1e5), abs=0.2)
    assert 40 < margin < 60
    assert crossover == pytest.approx(7.9e4, rel=0.05)


def test_unstable_loop_gives_a_negative_margin():
    print("measure test: a three-pole loop with negative margin")
    frequency = np.logspace(0, 8, 1601)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e4) ** 2)
    margin, _ = phase_margin(frequency, loop_gain(*probe_responses(gain)))
    assert margin < -30
    assert margin < 45


def test_right_half_plane_pole_gives_a_negative_margin():
    print("measure test: a loop with a right-half-plane pole")
    frequency = np.logspace(0, 8, 1601)
    gain = 500 / ((1 - 1j * frequency / 100) * (1 + 1j * frequency / 1e6))
    margin, crossover = phase_margin(frequency, loop_gain(*probe_responses(gain)))
    assert crossover == pytest.approx(5e4, rel=0.05)
    assert margin == pytest.approx(-90, abs=3)


def test_wrapped_angles():
    assert wrapped(337.64) == pytest.approx(-22.36)
    assert wrapped(-200.0) == -200.0
    assert wrapped(700.0) == pytest.approx(-20.0)
    assert wrapped(60.0) == 60.0
    assert wrapped(180.0) == 180.0


def test_positive_feedback_and_no_crossing_fail():
    print("measure test: positive feedback and no unity crossing")
    frequency = np.logspace(0, 8, 801)
    latch = -100 / (1 + 1j * frequency / 1e3)
    assert phase_margin(frequency, latch)[0] == NO_MARGIN_DEG
    weak = 0.5 / (1 + 1j * frequency / 1e3)
    assert phase_margin(frequency, weak)[0] == NO_MARGIN_DEG


def test_worst_crossing_is_taken_in_either_order():
    print("measure test: worst of two unity crossings, both orders")
    frequency = np.logspace(0, 6, 6001)
    logf = np.log10(frequency)
    level = np.where(logf < 3, 2 - logf, np.where(logf < 4, -1 + 2 * (logf - 3), 1 - 2 * (logf - 4)))
    magnitude = 10 ** level
    for phase_first, phase_second in ((-150.0, -120.0), (-120.0, -150.0)):
        phase = np.where(logf < 1, -80.0, np.where(logf < 3, phase_first, phase_second))
        margin, crossover = phase_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
        assert margin == pytest.approx(30.0, abs=0.01)
        expected = 100.0 if phase_first == -150.0 else 10 ** 4.5
        assert crossover == pytest.approx(expected, rel=0.01)


def test_settle_with_repeated_time_points():
    print("measure test: repeated and backward time points")
    time = np.linspace(0, 410e-6, 4101)
    time = np.insert(time, 2000, time[2000])
    source = ramp(time, 10e-6, 1.2)
    vref = np.where(time < 50e-6, 0.0, 0.6)
    assert settle_time(time, vref, source) == pytest.approx(50e-6 - 9e-6, abs=0.2e-6)
    with pytest.raises(TraceError):
        settle_time(time[::-1], vref, source)
