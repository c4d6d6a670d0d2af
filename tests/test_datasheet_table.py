"""Tests of the failing-row words of the characteristics table."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from datasheet_table import run_figures, verdict  # noqa: E402

REPLAY = {"name": "model_replay", "figure": "model.replay_error_pct", "max": 2, "unit": "%"}
MARGIN = {"name": "we_loop_margin", "figure": "we_loop.margin_deg", "min": 45, "unit": "deg"}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_over_a_max(order):
    found = [("tt", 0.5), ("fast_hot", 2.46), ("slow_cold", 1.2)][::order]
    assert verdict(REPLAY, found) == "Fails. 2.46 % (fast_hot) against at most 2 %."


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_under_a_min(order):
    found = [("tt", 61.1), ("fast_hot", 44.0), ("slow_cold", 90.0)][::order]
    assert verdict(MARGIN, found) == "Fails. 44 deg (fast_hot) against at least 45 deg."


def test_rows_that_hold_get_no_words():
    assert verdict(REPLAY, [("tt", 1.99), ("fast_hot", 0.1)]) == ""
    assert verdict(MARGIN, [("tt", 45.0), ("fast_hot", 61.0)]) == ""


def test_stretch_row_misses():
    row = dict(REPLAY, stretch=True)
    assert verdict(row, [("tt", 2.5)]) == "Misses its stretch limit. 2.5 % (tt) against at most 2 %."


def write_run(folder, name, text):
    (folder / name).mkdir(parents=True)
    (folder / name / "command.log").write_text(text)


def test_runs_without_a_value_are_counted(tmp_path):
    write_run(tmp_path, "tt_sample_1", "gain_match_pct = 0.4\nreplay_error_pct = 0.5\n")
    write_run(tmp_path, "fast_hot_sample_1", "replay_error_pct = 2.46\n")
    write_run(tmp_path, "slow_cold_sample_2", "error: timestep too small\n")
    found, missing = run_figures(tmp_path, "replay_error_pct")
    assert sorted(found) == [("fast_hot sample 1", 2.46), ("tt sample 1", 0.5)]
    assert missing == ["slow_cold sample 2"]
    assert verdict(REPLAY, found, 3) == (
        "Fails. 1 of the 3 runs gave no value, and the 2 others reach 2.46 % (fast_hot sample 1) "
        "against at most 2 %.")


def test_no_value_with_every_run_printed(tmp_path):
    assert verdict(REPLAY, [("tt", 0.5)], 1) == (
        "Fails. Sign-off gave it no value, and its runs reach 0.5 % (tt) against at most 2 %.")


@pytest.mark.parametrize("text", ["replay_error_pct = abc\n", "replay_error_pct = 1\nreplay_error_pct = 2\n"])
def test_garbled_figures_fail(tmp_path, text):
    write_run(tmp_path, "tt_sample_1", text)
    with pytest.raises(ValueError):
        run_figures(tmp_path, "replay_error_pct")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        run_figures(tmp_path / "model", "replay_error_pct")
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        run_figures(tmp_path / "model", "replay_error_pct")
