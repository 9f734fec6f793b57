"""Tests of the recorded-run tables."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import records  # noqa: E402


def make_run(base, name, log, post=None):
    folder = base / "spec" / "trim" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def sweep_log(levels):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"vref_code_{code} = {level}" for code, level in enumerate(levels)]
    return "\n".join(lines) + "\n"


def ramp(start, step):
    return [start - step * code for code in range(32)]


def test_figures_read_and_analysis_lines_skipped():
    figures, failure = records.read_figures("Doing analysis at TEMP = 27.0\nvref_v = 6.00722e-01\nidd_a = 1.7e-05 at=1e-3\n")
    assert figures == {"vref_v": 0.600722, "idd_a": 1.7e-05}
    assert failure is None


def test_garbled_figure_fails_the_run(tmp_path):
    make_run(tmp_path, "tt", "vref_v = failed\n")
    (run, figures, status), = records.collect(tmp_path, "trim")
    assert status.startswith("failed") and "vref_v" in status


def test_timestep_stop_fails_the_run(tmp_path):
    make_run(tmp_path, "slow_cold", "vref_v = 0.6\ndoAnalyses: TRAN:  Timestep too small; time = 8.3e-3\n")
    (_, _, status), = records.collect(tmp_path, "trim")
    assert status.startswith("failed") and "Timestep too small" in status


def test_post_figures_join_and_runs_sort_naturally(tmp_path):
    make_run(tmp_path, "tt_sample_10", "vref_v = 0.61\n", post="settle_us = 12.5\n")
    make_run(tmp_path, "tt_sample_2", "vref_v = 0.59\n")
    rows = records.collect(tmp_path, "trim")
    assert [row[0] for row in rows] == ["tt_sample_2", "tt_sample_10"]
    assert rows[1][1] == {"vref_v": 0.61, "settle_us": 12.5}


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.collect(tmp_path, "trim")
    (tmp_path / "spec" / "trim").mkdir(parents=True)
    with pytest.raises(records.RecordError):
        records.collect(tmp_path, "trim")


def test_run_without_figures_fails(tmp_path):
    make_run(tmp_path, "tt", "Circuit: * run at tt\n")
    (_, _, status), = records.collect(tmp_path, "trim")
    assert status == "failed: no figures printed"


def trim_table(tmp_path, levels):
    make_run(tmp_path, "tt", sweep_log(levels))
    path = tmp_path / "trim.csv"
    records.write_csv(path, records.collect(tmp_path, "trim"), ["test"])
    return records.read_csv(path)


def test_trim_known_answer(tmp_path):
    summary, = records.trim_summary(trim_table(tmp_path, ramp(0.648, 0.003)))
    assert summary["step_mean_mv"] == pytest.approx(3.0, abs=1e-3)
    assert summary["range_up_mv"] == pytest.approx(48.0, abs=1e-3)
    assert summary["range_down_mv"] == pytest.approx(-45.0, abs=1e-3)
    assert summary["monotonic"] == "yes"


@pytest.mark.parametrize("code", [3, 27])
def test_trim_finds_a_reversed_step_anywhere(tmp_path, code):
    levels = ramp(0.648, 0.003)
    levels[code + 1] = levels[code] + 0.001
    summary, = records.trim_summary(trim_table(tmp_path, levels))
    assert summary["monotonic"] == "no"
    assert summary["step_min_mv"] == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("code", [2, 29])
def test_trim_widest_step_anywhere(tmp_path, code):
    levels = ramp(0.648, 0.003)
    for later in range(code + 1, 32):
        levels[later] -= 0.002
    summary, = records.trim_summary(trim_table(tmp_path, levels))
    assert summary["step_max_mv"] == pytest.approx(5.0, abs=1e-3)
    assert summary["step_min_mv"] == pytest.approx(3.0, abs=1e-3)


def test_trim_rising_sweep_is_not_monotonic_down(tmp_path):
    summary, = records.trim_summary(trim_table(tmp_path, ramp(0.552, -0.003)))
    assert summary["monotonic"] == "no"
    assert summary["range_up_mv"] < 0


def test_trim_missing_code_fails(tmp_path):
    table = trim_table(tmp_path, ramp(0.648, 0.003)[:31])
    with pytest.raises(records.RecordError):
        records.trim_summary(table)


def test_spread_known_answer_counts_failures():
    table = [{"run": "a", "status": "ok", "vref": "0.59"},
             {"run": "b", "status": "ok", "vref": "0.61"},
             {"run": "c", "status": "failed: stop", "vref": ""}]
    result = records.spread(table, "vref")
    assert result["sigma"] == pytest.approx(math.sqrt(2) * 0.01)
    assert (result["finished"], result["failed"]) == (2, 1)


def test_spread_needs_two_runs_and_the_figure():
    with pytest.raises(records.RecordError):
        records.spread([{"run": "a", "status": "ok", "vref": "0.6"}], "vref")
    with pytest.raises(records.RecordError):
        records.spread([{"run": "a", "status": "ok"}, {"run": "b", "status": "ok"}], "vref")


def test_table_without_columns_fails(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("# note\nfoo,bar\n1,2\n")
    with pytest.raises(records.RecordError):
        records.read_csv(path)
    with pytest.raises(records.RecordError):
        records.read_csv(tmp_path / "missing.csv")


def test_model_and_measurements_import_no_script():
    print("records test: model/ and measure/ read records through measure/records.py")
    root = Path(__file__).resolve().parents[1]
    for path in sorted((root / "model").glob("*.py")) + sorted((root / "measure").glob("*.py")):
        text = path.read_text()
        assert "from scripts" not in text and "import scripts" not in text, path.name
