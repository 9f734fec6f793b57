"""Tests of the layout rule script."""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV = {"layer": 1, "datatype": 0}
CONT = {"layer": 6, "datatype": 0}
PSD = {"layer": 14, "datatype": 0}
NWELL = {"layer": 31, "datatype": 0}
METAL1 = {"layer": 8, "datatype": 0}
METAL2 = {"layer": 10, "datatype": 0}
TOPMETAL2 = {"layer": 134, "datatype": 0}


def box(x0, y0, x1, y1, layer):
    return gdstk.rectangle((x0, y0), (x1, y1), **layer)


def tie(x, y):
    """Substrate tie, 1 um of p+ Activ with one contact."""
    return [box(x, y, x + 1, y + 1, ACTIV), box(x - 0.1, y - 0.1, x + 1.1, y + 1.1, PSD),
            box(x + 0.42, y + 0.42, x + 0.58, y + 0.58, CONT)]


def n_plus(x, y, width=1.0):
    return [box(x, y, x + width, y + 1, ACTIV)]


def write(tmp_path, shapes, name="case"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    cell.add(*shapes)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def shapes_of(tmp_path, shapes):
    _, read = rules.read_layout(write(tmp_path, shapes))
    return read


# LU.b


def test_latchup_pass_at_19_um(tmp_path):
    print("N+ whose far corner is 19 um from the tie")
    # tie ends at x = 1, the N+ runs from 17 to 20
    count, farthest, violations = rules.check_latchup(shapes_of(tmp_path, tie(0, 0) + n_plus(17, 0, 3)))
    assert count == 1
    assert farthest == pytest.approx(19.0, abs=0.01)
    assert violations == []


def test_latchup_fails_at_21_um(tmp_path):
    print("N+ whose far corner is 21 um from the tie")
    _, farthest, violations = rules.check_latchup(shapes_of(tmp_path, tie(0, 0) + n_plus(17, 0, 5)))
    assert farthest == pytest.approx(21.0, abs=0.01)
    assert len(violations) == 1
    assert violations[0][2] == pytest.approx(21.0, abs=0.01)


def test_latchup_needs_a_contact(tmp_path):
    print("p+ Activ with no contact is no tie")
    shapes = tie(0, 0)[:2] + n_plus(3, 0)
    count, _, violations = rules.check_latchup(shapes_of(tmp_path, shapes))
    assert count == 1
    assert len(violations) == 1


def test_latchup_ignores_n_plus_in_a_well(tmp_path):
    print("N+ in a well is a well tie, not a latch-up hazard")
    shapes = tie(0, 0) + n_plus(40, 0) + [box(39, -1, 42, 2, NWELL)]
    count, _, violations = rules.check_latchup(shapes_of(tmp_path, shapes))
    assert count == 0
    assert violations == []


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_latchup_reports_the_farthest(tmp_path, order):
    print(f"two N+ areas, 5 and 15 um away, {order}")
    near, far = n_plus(5, 0), n_plus(15, 0)
    areas = near + far if order == "near first" else far + near
    _, farthest, violations = rules.check_latchup(shapes_of(tmp_path, tie(0, 0) + areas))
    assert farthest == pytest.approx(15.0, abs=0.01)
    assert violations == []


# Space beside wide lines


def line_pair(layer, width, gap, run, thin=0.2):
    """A wide line and a thin one beside it, facing over run."""
    return [box(0, 0, run, width, layer), box(0, width + gap, run, width + gap + thin, layer)]


@pytest.mark.parametrize("layer, width, gap, run, expected", [
    (METAL1, 0.35, 0.23, 2.0, 0),
    (METAL1, 0.35, 0.20, 2.0, 1),
    (METAL1, 0.30, 0.20, 2.0, 0),   # 0.3 um is not wider than 0.3 um
    (METAL1, 0.35, 0.20, 0.9, 0),   # a run under 1 um
    (METAL2, 0.50, 0.25, 1.2, 0),
    (METAL2, 0.50, 0.23, 1.2, 1),
    (METAL2, 0.39, 0.20, 5.0, 0),
    (METAL2, 11.0, 0.65, 12.0, 0),
    (METAL2, 11.0, 0.50, 12.0, 1),
    (METAL2, 11.0, 0.50, 9.0, 0),   # run under 10 um, and 0.5 um clears 0.24 um
    (TOPMETAL2, 6.0, 5.5, 60.0, 0),
    (TOPMETAL2, 6.0, 4.5, 60.0, 1),
    (TOPMETAL2, 6.0, 4.5, 40.0, 0),
], ids=lambda value: str(value) if not isinstance(value, dict) else f"layer{value['layer']}")
def test_wide_space(tmp_path, layer, width, gap, run, expected):
    print(f"width {width}, gap {gap}, run {run}: {expected} violations expected")
    shapes = shapes_of(tmp_path, line_pair(layer, width, gap, run))
    found = []
    for _, rule_layer, rule_width, space, rule_run in rules.WIDE_RULES:
        if rule_layer == (layer["layer"], layer["datatype"]):
            found += rules.check_wide_space(shapes, rule_layer, rule_width, space, rule_run)
    assert len(found) == expected
    for _, _, found_gap, found_run in found:
        assert found_gap == pytest.approx(gap, abs=1e-3)
        assert found_run == pytest.approx(run, abs=1e-3)


def test_wide_space_on_either_side(tmp_path):
    print("a thin line below the wide one fails as one above it does")
    shapes = shapes_of(tmp_path, [box(0, 0, 5, 0.5, METAL2), box(0, -0.43, 5, -0.23, METAL2)])
    found = rules.check_wide_space(shapes, (10, 0), 0.39, 0.24, 1.0)
    assert len(found) == 1
    assert found[0][2] == pytest.approx(0.23, abs=1e-3)


def test_wide_space_notch(tmp_path):
    print("a notch in one wide shape counts as space")
    u_shape = [box(0, 0, 5, 0.5, METAL2), box(0, 0.73, 5, 1.23, METAL2), box(5, 0, 5.5, 1.23, METAL2)]
    found = rules.check_wide_space(shapes_of(tmp_path, u_shape), (10, 0), 0.39, 0.24, 1.0)
    assert len(found) >= 1
    assert min(gap for _, _, gap, _ in found) == pytest.approx(0.23, abs=1e-3)


@pytest.mark.parametrize("order", ["tight first", "loose first"])
def test_wide_space_closest_in_both_orders(tmp_path, order, capsys):
    print(f"two violations, 0.20 and 0.23 um, {order}")
    tight = [box(0, 2, 5, 2.2, METAL2)]   # wide line spans 0 to 1.8
    loose = [box(0, -0.43, 5, -0.23, METAL2)]
    shapes = [box(0, 0, 5, 1.8, METAL2)] + (tight + loose if order == "tight first" else loose + tight)
    path = write(tmp_path, shapes)
    assert rules.check(path) == 2
    assert "2 violations, closest 0.200 um" in capsys.readouterr().out


# The script as a command


def run_script(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True)


def test_command_passes_a_clean_layout(tmp_path):
    print("clean layout passes")
    result = run_script(write(tmp_path, tie(0, 0) + n_plus(5, 0) + line_pair(METAL2, 0.5, 0.3, 3)))
    print(result.stdout)
    assert result.returncode == 0
    assert "PASS" in result.stdout


def test_command_fails_a_violation(tmp_path):
    print("layout with one spacing violation fails")
    result = run_script(write(tmp_path, tie(0, 0) + line_pair(METAL2, 0.5, 0.2, 3)))
    assert result.returncode == 1
    assert "fail Metal2" in result.stdout


def test_command_fails_a_missing_file(tmp_path):
    print("missing layout fails")
    result = run_script(tmp_path / "nothing.gds")
    assert result.returncode == 1
    assert "error" in result.stdout


def test_command_fails_a_garbled_file(tmp_path):
    print("garbled layout fails")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    result = run_script(path)
    assert result.returncode == 1
    assert "error" in result.stdout


def test_command_fails_an_empty_cell(tmp_path):
    print("layout with no shapes fails")
    result = run_script(write(tmp_path, []))
    assert result.returncode == 1
    assert "no shapes" in result.stdout
