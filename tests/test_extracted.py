"""Tests of the extracted core's reduction."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import extracted  # noqa: E402

NETLIST = """* vitane_core, extracted by Magic
.subckt vitane_core vdd vss vg va
X0 va mid vss rppd l=1u w=0.5u b=0
X1 vss vss vss rppd l=1u w=0.5u b=0
X2 va va vss vss npn13g2 nx=1
X3 vss vss vss vss npn13g2 nx=1
X4 va vg mid vdd sg13_lv_pmos w=4u l=8u
Rfloat0 body 0 1e15
Rfloat1 lone 0 1e15
Cw0 vg va 2.0e-15
Cw1 va mid 0.9e-15
Cw2 vg body 1.1e-15
Cw3 lone va 5e-17
.ends
"""


def test_reduction(tmp_path):
    print("small capacitors, shorted dummies and lone floating nets go")
    out, kept, total, dropped = extracted.reduce(NETLIST.splitlines())
    text = "\n".join(out)
    assert total == pytest.approx(4.05e-15)
    assert kept == pytest.approx(3.1e-15)
    assert dropped == 2
    assert "Cw0" in text and "Cw2" in text
    assert "Cw1" not in text and "Cw3" not in text
    assert "X1 " not in text and "X3 " not in text
    assert "X0 " in text and "X4 " in text
    assert "Rfloat0" in text and "Rfloat1" not in text


def test_selft_added_once():
    print("every npn13G2 gets selft=0 once")
    out, *_ = extracted.reduce(NETLIST.splitlines() + ["X5 va va vss vss npn13g2 nx=1 selft=0"])
    npn = [line for line in out if "npn13g2" in line]
    assert npn == ["X2 va va vss vss npn13g2 nx=1 selft=0", "X5 va va vss vss npn13g2 nx=1 selft=0"]


def test_threshold_edge():
    print("0.99 fF goes and 1.01 fF stays")
    lines = [".subckt vitane_core a b", "C0 a b 0.99f", "C1 a b 1.01e-15", ".ends"]
    out, kept, total, dropped = extracted.reduce(lines)
    assert dropped == 1
    assert kept == pytest.approx(1.01e-15)
    assert total == pytest.approx(2.0e-15)


def run_script(source, out):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "extracted.py"), str(source), str(out)],
                          capture_output=True, text=True)


def test_command_writes_the_netlist(tmp_path):
    print("the command writes the reduced netlist with its header")
    source = tmp_path / "magic.spice"
    source.write_text(NETLIST)
    result = run_script(source, tmp_path / "out.spice")
    assert result.returncode == 0
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* Vitane core, extracted by Magic, written by layout/extracted.py")
    assert "(76.5 %)" in text
    assert "2 dummies" in text


def test_command_fails_a_missing_file(tmp_path):
    print("missing netlist fails")
    assert run_script(tmp_path / "none.spice", tmp_path / "out.spice").returncode != 0


def test_command_fails_without_the_core(tmp_path):
    print("netlist without vitane_core fails")
    source = tmp_path / "other.spice"
    source.write_text(".subckt other a b\nC0 a b 1p\n.ends\n")
    result = run_script(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_fails_a_garbled_capacitor(tmp_path):
    print("unreadable capacitor fails")
    source = tmp_path / "garbled.spice"
    source.write_text(".subckt vitane_core a b\nC0 a b lots\n.ends\n")
    assert run_script(source, tmp_path / "out.spice").returncode != 0
