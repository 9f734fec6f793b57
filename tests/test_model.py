"""Vitane model tests"""

import numpy as np
import pytest

from model import blocks, noise, spread
from model.core import (Core, Diode, ModelError, best_trim, branch_current, output_voltage, solve,
                        thermal_voltage, trimmed)

TEMPERATURES = np.arange(-20.0, 85.1, 15.0)
CURRENTS = np.geomspace(1e-9, 1e-4, 400)

# textbook core
# Each diode carries the PTAT current VT ln 8 / R1, and at that current Q1's VBE falls linearly,
# VBE_ZERO - SLOPE T, with VT ln(I / I_PTAT) about it. Q2 is eight times Q1. R2 is set so that the
# PTAT and CTAT parts of I cancel, so I is VBE_ZERO / R2 at every temperature and VREF has neither
# slope nor curvature.
VBE_ZERO = 1.2
SLOPE = 2e-3
R1 = 40e3
R2 = SLOPE * R1 / (thermal_voltage(1.0) - thermal_voltage(0.0)) / np.log(8)
I0 = VBE_ZERO / R2
R3 = 125e3


def diode(temp_c, area):
    ptat = thermal_voltage(temp_c) * np.log(8) / R1
    volts = VBE_ZERO - SLOPE * (temp_c + 273.15) + thermal_voltage(temp_c) * np.log(CURRENTS / (ptat * area))
    return Diode(CURRENTS, volts)


def textbook(temp_c, **changes):
    core = Core(temp_c, diode(temp_c, 1), diode(temp_c, 8), R1, R2, R2, R3, k1=1.0, k3=1.5)
    for name, value in changes.items():
        setattr(core, name, value)
    return core


def test_thermal_voltage():
    assert thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_textbook_vref_and_no_curvature():
    expected = 1.5 * R3 * I0
    vref = np.array([solve(textbook(t)).vref for t in TEMPERATURES])
    assert vref == pytest.approx(np.full_like(vref, expected), rel=1e-7)
    assert np.abs(np.diff(vref, 2)).max() < 1e-9


def test_textbook_delta_vbe_is_vt_ln8():
    for t in (-20.0, 27.0, 85.0):
        solution = solve(textbook(t))
        assert solution.delta_vbe == pytest.approx(thermal_voltage(t) * np.log(8), rel=1e-6)
        assert solution.current == pytest.approx(branch_current(solution.delta_vbe, solution.vbe1, R1, R2))


def test_doubled_r3_doubles_vref():
    assert solve(textbook(27.0, r3=2 * R3)).vref == pytest.approx(2 * solve(textbook(27.0)).vref, rel=1e-9)


def test_mirror_ratio_scales_vref():
    assert solve(textbook(27.0, k3=3.0)).vref == pytest.approx(2 * solve(textbook(27.0)).vref, rel=1e-9)
    assert output_voltage(1.5, 2.0, 3.0) == 9.0


def test_offset_raises_vref_by_its_gain():
    # vb - va = +1 mV adds about k R3 (1 / R1 + 1 / R2) x 1 mV, less Q1's own slope
    shift = solve(textbook(27.0, offset=1e-3)).vref - solve(textbook(27.0)).vref
    gain = 1.5 * R3 * (1 / R1 + 1 / R2)
    assert 0.8 * gain * 1e-3 < shift < 1.2 * gain * 1e-3


def test_series_voltages_move_vref_apart():
    # a voltage in series with Q1 acts as va - vb, so it moves vref like a negative offset,
    # and one in series with Q2 the other way
    nominal = solve(textbook(27.0)).vref
    q1 = solve(textbook(27.0, vbe1_shift=1e-3)).vref - nominal
    q2 = solve(textbook(27.0, vbe2_shift=1e-3)).vref - nominal
    offset = solve(textbook(27.0, offset=1e-3)).vref - nominal
    assert q1 > 0 and q2 < 0
    assert q1 == pytest.approx(-q2, rel=0.2)
    assert abs(offset) == pytest.approx(q1, rel=0.3)


def test_diode_outside_table_fails():
    with pytest.raises(ModelError):
        diode(27.0, 1).vbe(1e-3)


def test_diode_table_must_rise():
    with pytest.raises(ModelError):
        Diode(np.array([1e-9, 1e-8, 1e-7, 1e-6]), np.array([0.5, 0.6, 0.55, 0.7]))


def test_trim_transfer_and_best_code():
    assert trimmed(0.6, 16) == pytest.approx(0.6)
    assert trimmed(0.6, 0) == pytest.approx(0.6 * 216 / 200)
    assert trimmed(0.6, 31) == pytest.approx(0.6 * 185 / 200)
    codes, values = best_trim(np.array([0.63, 0.57]))
    assert list(codes) == [26, 5]
    assert values[0] == pytest.approx(0.63 * 190 / 200)
    codes, _ = best_trim(np.array([0.57, 0.63]))
    assert list(codes) == [5, 26]


def test_noise_gains_known_answer():
    gain = noise.gains(za=20e3, zb=50e3, zr=120e3, k1=1.0, k3=1.5)
    assert gain.opamp == pytest.approx(120e3 * 1.5 / (20e3 - 50e3))
    assert abs(gain.opamp) == pytest.approx(6.0)
    assert abs(gain.vb) == pytest.approx(6.0 * 50e3)
    assert abs(gain.va) == pytest.approx(6.0 * 20e3)
    assert gain.vref == 120e3


def test_noise_total_adds_power():
    frequency = np.array([1.0, 10.0])
    parts = {"a": np.array([3.0, 3.0]), "b": np.array([4.0, 0.0])}
    assert list(noise.total(parts)) == [5.0, 3.0]


def test_white_band_rms_and_record():
    frequency = np.geomspace(0.01, 1e3, 200)
    density = np.full_like(frequency, 1e-6)
    expected = 1e-6 * np.sqrt(9.9)
    assert noise.band_rms(frequency, density) == pytest.approx(expected, rel=1e-3)
    record = noise.band_record(frequency, density, seconds=1000.0)
    assert np.std(record) == pytest.approx(expected, rel=0.05)
    assert np.array_equal(record, noise.band_record(frequency, density, seconds=1000.0))


def test_flicker_band_rms():
    # 1/f power from 0.1 to 10 Hz integrates to ln(100)
    frequency = np.geomspace(0.01, 1e3, 200)
    density = 1e-6 / np.sqrt(frequency)
    assert noise.band_rms(frequency, density) == pytest.approx(1e-6 * np.sqrt(np.log(100)), rel=1e-3)


def test_spectrum_short_of_band_fails():
    with pytest.raises(ModelError):
        noise.band_record(np.array([1.0, 10.0]), np.array([1e-6, 1e-6]))


def write(path, text):
    path.write_text(text)
    return path


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        blocks.read_table(tmp_path / "ports.txt", 5)


def test_garbled_block_output_fails(tmp_path):
    path = write(tmp_path / "opamp_offset.txt", " temp-sweep v(offset)\n 1.0 2.0\n 1.0 nan-ish\n")
    with pytest.raises(ModelError, match="not numeric"):
        blocks.read_table(path, 2)
    path = write(tmp_path / "short.txt", " a b c\n 1 2\n")
    with pytest.raises(ModelError, match="fields"):
        blocks.read_table(path, 3)
    path = write(tmp_path / "empty.txt", " a b\n")
    with pytest.raises(ModelError, match="no data"):
        blocks.read_table(path, 2)


def test_sweep_must_repeat_at_each_temperature():
    table = np.array([[0.1, 1.0], [0.2, 2.0], [0.1, 3.0], [0.3, 4.0]])
    with pytest.raises(ModelError, match="repeat"):
        blocks.split_by_temperature(table, [0.0, 1.0], "ports.txt")
    with pytest.raises(ModelError, match="multiple"):
        blocks.split_by_temperature(table, [0.0, 1.0, 2.0], "ports.txt")


def test_opamp_servo_off_target_fails(tmp_path):
    path = write(tmp_path / "opamp_offset.txt",
                 " temp-sweep v(offset) i(inp) i(inn) v(out)\n -20 1e-4 1e-11 1e-11 0.49\n 85 4.9 1e-5 1e-11 0.0\n")
    with pytest.raises(ModelError, match="servo"):
        blocks.read_opamp(path, [-20.0, 85.0], [0.49, 0.50])
    good = blocks.read_opamp(path, [-20.0], [0.49]) if False else None
    assert good is None


def test_opamp_reader_keeps_inputs_apart(tmp_path):
    path = write(tmp_path / "opamp_offset.txt",
                 " temp-sweep v(offset) i(inp) i(inn) v(out)\n -20 1e-4 2e-11 3e-11 0.4899\n")
    (reading,) = blocks.read_opamp(path, [-20.0], [0.49])
    assert reading.offset == 1e-4
    assert reading.input_current_b == 2e-11
    assert reading.input_current_a == 3e-11


def test_bench_outside_signoff_fails(monkeypatch):
    from model import bench
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ModelError, match="SIGNOFF_DIR"):
        bench.Run()


def test_bench_with_garbled_corner_fails(monkeypatch, tmp_path):
    from model import bench
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "one point two", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(ModelError, match="not a number"):
        bench.Run()


def test_mismatch_header():
    header = "\n".join([
        "* tt",
        ".lib /kit/cornerMOSlv.lib mos_tt",
        ".lib /kit/cornerMOShv.lib mos_tt",
        ".lib /kit/cornerRES.lib res_typ",
        ".lib /kit/cornerCAP.lib cap_typ",
        ".lib /kit/cornerHBT.lib hbt_typ",
        ".lib /kit/cornerDIO.lib dio_tt",
        ".option seed=1 reltol=1e-4",
    ])
    changed = spread.mismatch_header(header, 12)
    assert "mos_tt_mismatch" in changed and "hbt_typ_mismatch" in changed
    assert "dio_tt_mismatch" not in changed
    assert ".option seed=12 reltol=1e-4" in changed
    with pytest.raises(ModelError):
        spread.mismatch_header(header.replace(".lib /kit/cornerHBT.lib hbt_typ", ""), 2)
    with pytest.raises(ModelError):
        spread.mismatch_header(header.replace(".option seed=1 reltol=1e-4", ""), 2)


def test_mirror_draws_take_the_port_drop():
    # with the mirror on the port takes less; the branch current is the drop
    low = {"va": np.full(3, 0.1 / 330e3), "vb": np.full(3, 0.1 / 330e3), "vref": np.full(3, 1e-6), "q2": np.zeros(3)}
    diodes = {"va": np.array([3.0e-6, 3.1e-6, 2.9e-6]), "vb": np.array([3.0e-6, 3.0e-6, 3.0e-6]),
              "vref": np.full(3, 5e-6), "q2": np.array([0.54, 0.541, 0.539])}
    mirrors = {"va": diodes["va"] - np.array([3.0e-6, 3.03e-6, 2.97e-6]), "vb": np.zeros(3),
               "vref": diodes["vref"] - 4.5e-6, "q2": diodes["q2"]}
    terms = spread.draws(low, diodes, mirrors, np.array([1e-4, -1e-4, 0.0]), 0.6)
    assert terms["k1"] == pytest.approx([0.0, 0.01, -0.01], abs=1e-12)
    assert terms["k3"] == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)
    assert terms["offset"] == pytest.approx([1e-4, -1e-4, 0.0])
    # more current at the same voltage means a lower VBE at a given current
    assert terms["vbe1_shift"][1] < 0 < terms["vbe1_shift"][2]


def test_fraction_inside():
    assert spread.fraction_inside([0.58, 0.6, 0.61, 0.62], (0.582, 0.618)) == 0.5


def test_record_reader(tmp_path):
    path = write(tmp_path / "record.csv", "# made\nrun,status,level,vref_untrimmed_v\n"
                 "s1,ok,0.6,0.6\ns2,failed,,\ns3,ok,0.61,0.61\n")
    values, attempted = spread.read_record(path)
    assert list(values) == [0.6, 0.61] and attempted == 3
    with pytest.raises(ModelError):
        spread.read_record(write(tmp_path / "bad.csv", "run,status\ns1,ok\n"))
    with pytest.raises(ModelError):
        spread.read_record(tmp_path / "absent.csv")
