import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sweep_table  # noqa: E402


def make_run(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text(text)


def test_table_shows_figures_and_failed_runs_with_their_reason(tmp_path):
    make_run(tmp_path, "tt_vdd_1.4", "split_mv = 600.0\naccess_ns = 2.7100\nwrite_ns = 0.0464\n")
    make_run(tmp_path, "tt_vdd_1.3", "split_mv = 20.0\nmodel: the model calls the read failed\n")
    make_run(tmp_path, "ss_cold_vdd_1.4", "access_ns = 3.9303\n")
    text = sweep_table.tables(sweep_table.read_runs(tmp_path))
    access = text.split("\n\n")[0].splitlines()
    assert access[1].split() == ["corner", "1.30", "1.40"]
    assert access[2].split() == ["tt", "failed", "2.71"]
    assert access[3].split() == ["ss_cold", "-", "3.93"]
    assert "tt 1.30 V: model: the model calls the read failed" in text


def test_a_run_without_its_log_fails(tmp_path):
    (tmp_path / "tt_vdd_1.4").mkdir()
    with pytest.raises(ValueError):
        sweep_table.read_runs(tmp_path)


def test_an_empty_sweep_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep_table.read_runs(tmp_path)
