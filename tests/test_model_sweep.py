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


def test_read_margin_columns_are_tabled(tmp_path):
    make_run(tmp_path, "fs_hot_vdd_1.4", "access_ns = 2.5\nread_split_sigma_mv = 21.5\nread_margin_sigmas = 13.2\n"
             "read_fail_log10 = -37.1\nwrite_margin_nbl_sigmas = 9.1\n")
    blocks = {block.splitlines()[0]: block.splitlines()[2].split() for block in
              sweep_table.tables(sweep_table.read_runs(tmp_path)).split("\n\n") if block.strip()}
    assert blocks["split sigma, read cell (mV)"] == ["fs_hot", "21.5"]
    assert blocks["read margin (sigmas)"] == ["fs_hot", "13.2"]
    assert blocks["log10 P(read fails), 256 cells"] == ["fs_hot", "-37.1"]
    assert blocks["bitline at -120 mV (sigmas)"] == ["fs_hot", "9.1"]
    assert blocks["SNM (sigmas)"] == ["fs_hot", "failed"]


def test_a_run_without_its_log_fails(tmp_path):
    (tmp_path / "tt_vdd_1.4").mkdir()
    with pytest.raises(ValueError):
        sweep_table.read_runs(tmp_path)


def test_an_empty_sweep_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep_table.read_runs(tmp_path)
