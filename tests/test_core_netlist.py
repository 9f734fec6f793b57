"""Committed core netlist against its writer"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_netlist_is_the_writers_output(tmp_path):
    print("core netlist test: ip/vitane_core.py written to a temporary file")
    out = tmp_path / "vitane_core.spice"
    result = subprocess.run([sys.executable, str(ROOT / "ip" / "vitane_core.py"), "--out", str(out)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    written = out.read_text().splitlines()
    committed = (ROOT / "ip" / "vitane_core.spice").read_text().splitlines()
    different = [number for number, (left, right) in enumerate(zip(written, committed), start=1) if left != right]
    assert len(written) == len(committed), f"{len(written)} lines written, {len(committed)} committed"
    assert not different, f"first difference at line {different[0]}: {written[different[0] - 1]!r}"
