import textwrap

import pytest

import supply_sweep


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


def test_read_runs_splits_assist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(textwrap.dedent("""\
        row,where,value,unit,netlist
        write_1v30,fs_hot nbl=0.0 temp=-40.0 vdd=1.4,1.0,bit,extracted
        write_1v30,fs_hot nbl=1.0 temp=-40.0 vdd=1.4,1.0,bit,extracted
        write_1v30,fs_hot nbl=0.0 temp=-40.0 vdd=0.8,0.0,bit,extracted
        write_time_ss_mean,ss_cold vdd=1.4,0.1,ns,extracted
        """))
    runs = supply_sweep.read_runs(path)
    assert sorted(runs[0]) == [(0.8, False), (1.4, True)]
    assert runs[1] == [(1.4, True)]


def test_read_runs_refuses_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwrite_1v30,fs_hot vdd=1.4,1.0,bit,x\n")
    with pytest.raises(ValueError):
        supply_sweep.read_runs(path)


def test_read_runs_refuses_empty(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        supply_sweep.read_runs(path)
