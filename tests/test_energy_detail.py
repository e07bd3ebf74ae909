from pathlib import Path

import pytest

import energy_detail

CASES = Path(__file__).resolve().parent / "cases" / "energy_detail"


def split():
    return energy_detail.split_cells((CASES / "cells.spice").read_text())


def device(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_column_devices_go_by_their_nets():
    text, groups = split()
    assert "vgroup_cells" in device(text, "X1")
    assert "vgroup_bitline_precharge" in device(text, "X2")
    assert "vgroup_read_mux" in device(text, "X3")
    assert "vgroup_kick_plate_driver" in device(text, "X4")
    assert "vgroup_boost_logic" in device(text, "X5")
    assert "vgroup_write_drivers" in device(text, "X6")
    assert groups[:6] == ["cells", "bitline precharge", "read mux", "kick plate driver",
                          "boost logic", "write drivers"]


def test_devices_off_vdd_and_wiring_keep_their_lines():
    text, _ = split()
    assert device(text, "X0").endswith("w=0.42 l=0.15")
    assert "vgroup" not in device(text, "X7")
    assert device(text, "C0") == "C0 VDD xboost_plate 1e-15"


def test_every_vdd_of_a_split_device_moves():
    text, _ = split()
    line = device(text, "X1")
    assert " VDD " not in f" {line} "
    assert line.count("vgroup_cells") == 2


def test_schematic_blocks_go_by_instance_name():
    text, groups = split()
    assert "vgroup_clock_buffer" in device(text, "XCB1_P")
    assert "vgroup_data_registers" in device(text, "XREG_D0")
    assert "vgroup_pre_n_driver" in device(text, "XPB2_P")
    assert "vgroup_delay_stages" in device(text, "XS1")
    assert "vgroup_window_wle" in device(text, "XWLE")
    assert "vgroup_sense_amplifier_reset" in device(text, "XRESET")
    assert "vgroup_sense_amplifier_latch" in device(text, "XLATCHP")
    # the stage's own devices stay on its VDD pin, which the instance now feeds
    assert device(text, "XP1").split()[3:5] == ["VDD", "VDD"]
    assert "window wle" in groups


def test_unknown_column_device_fails():
    text = ".subckt column BL VDD VSS\nX9 BL SOMETHING VDD VDD pfet\n.ends column\n"
    with pytest.raises(ValueError, match="column device"):
        energy_detail.split_cells(text)


def test_unknown_control_device_fails():
    text = ".subckt control A VDD VSS\nXNEW Y A VDD VDD pfet\n.ends control\n"
    with pytest.raises(ValueError, match="control"):
        energy_detail.split_cells(text)


def test_deck_gets_a_measure_for_every_group():
    _, cell_groups = split()
    deck, groups = energy_detail.split_deck((CASES / "run.sp").read_text(), cell_groups)
    assert groups[:len(cell_groups)] == cell_groups
    assert ".include cells_split.spice" in deck
    assert "vgroup_predecoder VSS predecoder" in deck
    assert "Q0 vgroup_output_stages VSS output" in deck
    assert "save i(vcontrol)" not in deck
    for index, group in enumerate(groups):
        assert f'echo "group {index} ' in deck
    # the block sources keep what the split left on them, wiring to VDD for one
    assert "integ i(vcolumns)" in deck
    assert "Vvgroup_rest_of_columns" not in deck
    assert deck.rstrip().endswith(".end")
    assert deck.index(".global") > deck.index(".param vdd=1.8")


def test_deck_without_its_block_sources_fails():
    text = (CASES / "run.sp").read_text().replace("VREAD vdd_read 0 {vdd}\n", "")
    with pytest.raises(ValueError, match="4 of the 5 block supplies"):
        energy_detail.split_deck(text, ["cells"])


def test_log_known_answer_and_missing_group():
    log = "noise\ngroup 0 0.5 1.0 0.0\ngroup 1 2.0 3.0 1.0\n"
    energy = energy_detail.read_log(log, ["kick", "bitlines"])
    assert energy == {"kick": (0.5, 1.0, 0.0), "bitlines": (2.0, 3.0, 1.0)}
    with pytest.raises(ValueError, match="bitlines"):
        energy_detail.read_log("group 0 0.5 1.0 0.0\n", ["kick", "bitlines"])


def test_garbled_log_line_counts_as_missing():
    with pytest.raises(ValueError):
        energy_detail.read_log("group 0 0.5 1.0\n", ["kick"])


def test_table_puts_the_largest_first_in_either_order():
    energy = {"small": (0.1, 0.2, 0.0), "large": (2.0, 3.0, 1.0)}
    for order in (energy, dict(reversed(list(energy.items())))):
        lines = energy_detail.table(order).splitlines()
        assert lines[1].startswith("large")
        assert lines[2].startswith("small")
        assert lines[3].split()[1:] == ["2.100", "3.200", "1.000"]


def full_energy(**changes):
    energy = {"bitline precharge": (1.0, 1.2, 0.8), "kick plate driver": (0.9, 1.8, 0.0),
              "delay stages": (0.4, 0.4, 0.4), "window wle": (0.05, 0.05, 0.05),
              "sense amplifier reset": (0.3, 0.0, 0.6), "cells": (0.02, 0.04, 0.0),
              "rest of columns": (0.0, 0.0, 0.0)}
    energy.update(changes)
    return energy


def test_budget_splits_the_precharge_by_cycle():
    rows = {name: (value, limit) for name, value, limit in energy_detail.budget(full_energy())}
    assert rows["Bitlines on writes, written and half-selected"][0] == pytest.approx(0.6)
    assert rows["Bitlines on reads"][0] == pytest.approx(0.4)
    assert rows["One-shot stages and windows"][0] == pytest.approx(0.45)
    assert rows["Kick plates"] == (pytest.approx(0.9), 0.88)
    assert rows["Other (cells, read mux, wiring to VDD)"][1] is None


def test_budget_marks_a_group_over_its_budget_in_either_order():
    energy = full_energy()
    for order in (energy, dict(reversed(list(energy.items())))):
        lines = energy_detail.budget_table(order).splitlines()
        assert next(line for line in lines if line.startswith("Kick plates")).endswith("over")
        assert not next(line for line in lines if line.startswith("Decoder")).endswith("over")


def test_budget_refuses_a_sub_block_of_no_group():
    with pytest.raises(ValueError, match="no budget group"):
        energy_detail.budget(full_energy(**{"mystery": (0.1, 0.1, 0.1)}))
