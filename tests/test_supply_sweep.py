import pytest

import supply_sweep


def make_run(root, nbl, vdd, written):
    folder = root / f"fs_hot_nbl_{nbl:.1f}_temp_-40.0_vdd_{vdd}"
    folder.mkdir()
    text = "Circuit: bench\n"
    if written is not None:
        text += f"written = {written}\ntime_ns = 0.2\n"
    (folder / "run.log").write_text(text)


def test_lowest_writing_stops_at_first_failure():
    rows = [(1.4, True), (1.2, True), (1.0, False), (0.9, True)]
    assert supply_sweep.lowest_writing(rows) == 1.2


def test_lowest_writing_order_does_not_matter():
    rows = [(0.9, True), (1.0, False), (1.4, True), (1.2, True)]
    assert supply_sweep.lowest_writing(rows) == 1.2
    assert supply_sweep.lowest_writing(list(reversed(rows))) == 1.2


def test_lowest_writing_none_when_top_fails():
    assert supply_sweep.lowest_writing([(1.4, False), (1.2, True)]) is None


def test_lowest_writing_needs_runs():
    with pytest.raises(ValueError):
        supply_sweep.lowest_writing([])


def test_read_runs_splits_assist_and_counts_void(tmp_path):
    make_run(tmp_path, 0, 1.4, 1)
    make_run(tmp_path, 0, 0.8, 0)
    make_run(tmp_path, 1, 1.4, 1)
    make_run(tmp_path, 1, 0.95, None)
    make_run(tmp_path, 1, 0.9, 1)
    runs = supply_sweep.read_runs(tmp_path)
    assert sorted(runs[0]) == [(0.8, False), (1.4, True)]
    assert (0.95, None) in runs[1]
    assert supply_sweep.lowest_writing(runs[1]) == 1.4


def test_read_runs_refuses_empty(tmp_path):
    (tmp_path / "unrelated").mkdir()
    with pytest.raises(ValueError):
        supply_sweep.read_runs(tmp_path)


def test_read_runs_fails_on_missing_log(tmp_path):
    (tmp_path / "fs_hot_nbl_1.0_temp_-40.0_vdd_1.4").mkdir()
    with pytest.raises(OSError):
        supply_sweep.read_runs(tmp_path)
