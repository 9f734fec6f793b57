"""Tests of the vref window"""

import shutil
import subprocess
from pathlib import Path

import pytest

from measure.window import WindowError, read_window

ROOT = Path(__file__).resolve().parents[1]
WINDOW = ROOT / "benches" / "window.spice"
CHECKING = ["benches/noise.sp", "benches/psrr.sp", "benches/loop.sp",
            "benches/plots/noise_spectrum.sp", "benches/plots/psrr_spectrum.sp"]


def test_reader_gets_the_window():
    print("window test: benches/window.spice gives 0.582 to 0.618 V")
    assert read_window() == (0.582, 0.618)


def test_reader_takes_other_values(tmp_path):
    print("window test: a file with other values")
    path = tmp_path / "window.spice"
    path.write_text("* window\n.param vref_high=0.7 vref_low=0.5\n")
    assert read_window(path) == (0.5, 0.7)


@pytest.mark.parametrize("text", [
    ".param vref_low=0.582\n",
    ".param vref_low=0.58x vref_high=0.618\n",
    ".param vref_low=0.582 vref_high\n",
    ".param vref_low=0.618 vref_high=0.582\n",
    "",
])
def test_garbled_window_fails(tmp_path, text):
    print(f"window test: garbled file {text.strip()!r}")
    path = tmp_path / "window.spice"
    path.write_text(text)
    with pytest.raises(WindowError):
        read_window(path)


def test_missing_window_fails(tmp_path):
    print("window test: no file")
    with pytest.raises(WindowError, match="missing"):
        read_window(tmp_path / "window.spice")


def test_benches_take_the_window_from_the_file():
    print("window test: each small-signal bench includes the window and types no limit")
    for name in CHECKING:
        text = (ROOT / name).read_text()
        assert ".include benches/window.spice\n" in text, name
        assert "if v(vref) < vref_low | v(vref) > vref_high\n" in text, name
        assert "0.582" not in text and "0.618" not in text, name


@pytest.mark.parametrize("vref, status", [(0.600, 0), (0.581, 1), (0.619, 1)])
def test_control_block_reads_the_window(tmp_path, vref, status):
    print(f"window test: ngspice check at vref {vref} V")
    shutil.copy(WINDOW, tmp_path / "window.spice")
    (tmp_path / "deck.sp").write_text(f"""* window check
.include window.spice
vsource vref 0 dc {vref}
rload vref 0 1k
.control
op
if v(vref) < vref_low | v(vref) > vref_high
  echo "error: vref outside $&vref_low to $&vref_high V"
  quit 1
end
echo "inside"
quit 0
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == status, result.stdout + result.stderr
    assert ("error: vref outside 0.582 to 0.618 V" in result.stdout) == bool(status)
