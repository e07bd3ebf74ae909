import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench as model_bench  # noqa: E402
import ullvar_model as model  # noqa: E402

VDD = 1.4
FLAT_V = np.linspace(0.0, VDD, 141)


def flat(current):
    return np.full_like(FLAT_V, current)


# Bitline discharge

def test_discharge_at_constant_current_is_it_over_c():
    # 50 uA for 0.2 ns on 25 fF is 0.4 V
    drop = model.discharge(25e-15, FLAT_V, flat(50e-6), VDD, 0.2e-9)
    assert drop == pytest.approx(0.4, rel=1e-6)


def test_discharge_through_a_conductance_is_exponential():
    # I = g V gives V(t) = V0 exp(-g t / C)
    g, c, t = 100e-6, 30e-15, 0.15e-9
    voltage = np.linspace(0.01, VDD, 2000)
    drop = model.discharge(c, voltage, g * voltage, VDD, t)
    assert drop == pytest.approx(VDD * (1 - math.exp(-g * t / c)), rel=1e-3)


def test_discharge_past_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.discharge(10e-15, FLAT_V[100:], flat(50e-6)[100:], VDD, 1e-9)


def test_discharge_rejects_garbled_curves():
    with pytest.raises(model.ModelError):
        model.discharge(10e-15, FLAT_V, flat(50e-6)[:-1], VDD, 1e-10)
    with pytest.raises(model.ModelError):
        model.discharge(10e-15, FLAT_V, np.where(FLAT_V > 1, np.nan, 50e-6), VDD, 1e-10)


# Word line and split

GATE_V = np.linspace(0.0, VDD, 141)
GATE_ON = np.where(GATE_V >= 0.7, 1.0, 0.0) * 50e-6 + 1e-12


def test_effective_time_of_fast_edges_is_the_window_to_sae():
    rise = (1.0e-9, 1.001e-9)
    fall = (3.0e-9, 3.001e-9)
    assert model.effective_time(rise, fall, 2.0e-9, VDD, GATE_V, GATE_ON) == pytest.approx(1.0e-9, rel=2e-3)
    # SAE after the word line has closed: only the window counts
    assert model.effective_time(rise, fall, 4.0e-9, VDD, GATE_V, GATE_ON) == pytest.approx(2.0e-9, rel=2e-3)


def test_split_takes_the_earlier_of_sae_and_the_word_line_fall():
    rise = (1.0e-9, 1.001e-9)
    early = model.split_at_sae(20e-15, FLAT_V, flat(20e-6), 0.0, VDD, rise, (3.0e-9, 3.001e-9), 1.5e-9, GATE_V, GATE_ON)
    late = model.split_at_sae(20e-15, FLAT_V, flat(20e-6), 0.0, VDD, rise, (1.5e-9, 1.501e-9), 3.0e-9, GATE_V, GATE_ON)
    # 20 uA for 0.5 ns on 20 fF
    assert early == pytest.approx(0.5, rel=5e-3)
    assert late == pytest.approx(0.5, rel=5e-3)


def test_leakage_of_the_other_bitline_reduces_the_split():
    rise, fall = (1.0e-9, 1.001e-9), (3.0e-9, 3.001e-9)
    clean = model.split_at_sae(20e-15, FLAT_V, flat(20e-6), 0.0, VDD, rise, fall, 1.5e-9, GATE_V, GATE_ON)
    leaky = model.split_at_sae(20e-15, FLAT_V, flat(20e-6), 1e-9, VDD, rise, fall, 1.5e-9, GATE_V, GATE_ON)
    # 15 cells of 1 nA for 0.5 ns on 20 fF is 0.375 mV
    assert clean - leaky == pytest.approx(15 * 1e-9 * 0.5e-9 / 20e-15, rel=1e-2)


def test_sense_line_lags_the_bitline_by_the_mux_time_constant():
    # a bitline falling at 1 V/ns for 0.5 ns, seen through 0.1 ns: a (T - tau (1 - exp(-T / tau)))
    rise, fall = (1.0e-9, 1.0001e-9), (3.0e-9, 3.001e-9)
    split = model.split_at_sae(20e-15, FLAT_V, flat(20e-6), 0.0, VDD, rise, fall, 1.5e-9, GATE_V, GATE_ON,
                               tau=0.1e-9, points=20001)
    assert split == pytest.approx(0.5 - 0.1 * (1 - math.exp(-5)), rel=5e-3)
    lagless = model.split_at_sae(20e-15, FLAT_V, flat(20e-6), 0.0, VDD, rise, fall, 1.5e-9, GATE_V, GATE_ON,
                                 points=20001)
    assert lagless == pytest.approx(0.5, rel=5e-3)


def test_word_line_edges_out_of_order_fail():
    with pytest.raises(model.ModelError):
        model.word_line([1e-9], (2e-9, 1e-9), (3e-9, 4e-9), VDD)


# Sense amplifier

def test_regeneration_fit_recovers_its_constants():
    splits = np.array([0.02, 0.05, 0.1, 0.3])
    delays = 80e-12 + 40e-12 * np.log(1 / splits)
    t0, tau = model.fit_regeneration(splits, delays)
    assert t0 == pytest.approx(80e-12, rel=1e-9)
    assert tau == pytest.approx(40e-12, rel=1e-9)
    assert model.regeneration(0.1, t0, tau) == pytest.approx(80e-12 + 40e-12 * math.log(10), rel=1e-9)


def test_regeneration_that_speeds_up_as_the_split_shrinks_fails():
    splits = np.array([0.02, 0.05, 0.1, 0.3])
    with pytest.raises(model.ModelError):
        model.fit_regeneration(splits, 80e-12 - 40e-12 * np.log(1 / splits))


def test_offset_sigma_adds_in_power():
    assert model.offset_sigma([1.0, 0.5], [3e-3, 4e-3]) == pytest.approx(math.sqrt(9 + 4) * 1e-3)
    assert model.offset_sigma([-1.0, 0.5], [3e-3, 4e-3]) == pytest.approx(math.sqrt(13) * 1e-3)
    with pytest.raises(model.ModelError):
        model.offset_sigma([1.0], [3e-3, 4e-3])


def test_threshold_spread_recovers_known_shifts():
    gate = np.linspace(0, 1.4, 281)
    shifts = np.linspace(-0.03, 0.03, 21)
    currents = np.array([1e-7 * np.exp((gate - 0.6 - shift) / 0.04) for shift in shifts]).T
    assert model.threshold_spread(gate, currents, 1e-7) == pytest.approx(np.std(shifts, ddof=1), rel=1e-3)


def test_threshold_spread_rejects_a_copy_that_never_reaches_the_target():
    gate = np.linspace(0, 1.4, 281)
    currents = np.array([1e-9 * np.exp((gate - 0.6) / 0.04) for _ in range(12)]).T
    currents[:, 3] = 1e-12
    with pytest.raises(model.ModelError):
        model.threshold_spread(gate, currents, 1e-7)


# Read access

def access_case(sense, output, offset=5e-3):
    taps = {"rise": (1.0e-9, 1.001e-9), "fall": (3.0e-9, 3.001e-9), "sae": 1.5e-9}
    bitline = {"c_bl": 20e-15, "voltage": FLAT_V, "current": flat(20e-6), "leakage": 0.0, "vdd": VDD,
               "gate_voltage": GATE_V, "gate_current": GATE_ON, "tau": 0.0, "floor": 0.0}
    return model.read_access(taps, bitline, sense, output, offset)


def test_read_access_takes_the_slower_data_value_in_either_order():
    slow, fast = (100e-12, 50e-12), (60e-12, 30e-12)
    first = access_case({"one": slow, "zero": fast}, {"one": 200e-12, "zero": 150e-12})
    second = access_case({"one": fast, "zero": slow}, {"one": 150e-12, "zero": 200e-12})
    expect = 1.5e-9 + 100e-12 + 50e-12 * math.log(1 / 0.5) + 200e-12
    assert first[0] == pytest.approx(expect, rel=1e-3)
    assert second[0] == pytest.approx(expect, rel=1e-3)
    assert not first[2]


def test_read_access_is_failed_under_six_offset_sigmas():
    # the split is 0.5 V: 6 sigma of 90 mV is over it
    access, split, failed = access_case({"one": (1e-10, 5e-11)}, {"one": 2e-10}, offset=0.09)
    assert failed and access is None and split == pytest.approx(0.5, rel=5e-3)


def test_mux_floor_limits_the_split():
    taps = {"rise": (1.0e-9, 1.001e-9), "fall": (3.0e-9, 3.001e-9), "sae": 1.5e-9}
    bitline = {"c_bl": 20e-15, "voltage": FLAT_V, "current": flat(20e-6), "leakage": 0.0, "vdd": VDD,
               "gate_voltage": GATE_V, "gate_current": GATE_ON, "tau": 0.0, "floor": 1.1}
    _, split, _ = model.read_access(taps, bitline, {"one": (1e-10, 5e-11)}, {"one": 2e-10}, 5e-3)
    assert split == pytest.approx(0.3)


def test_access_error_is_absolute_and_relative_to_the_transistors():
    assert model.access_error_pct(4.4e-9, 4.0e-9) == pytest.approx(10.0)
    assert model.access_error_pct(3.6e-9, 4.0e-9) == pytest.approx(10.0)
    assert model.access_error_pct(4.0e-9, 4.4e-9) == pytest.approx(100 * 0.4 / 4.4)
    with pytest.raises(model.ModelError):
        model.access_error_pct(4.0e-9, 0.0)


# Write

def test_switching_threshold_of_a_symmetric_inverter_is_half_the_supply():
    voltage = np.linspace(0, VDD, 101)
    assert model.switching_threshold(voltage, VDD - voltage) == pytest.approx(VDD / 2)
    with pytest.raises(model.ModelError):
        model.switching_threshold(voltage, voltage)


def test_write_time_at_constant_current_is_c_dv_over_i():
    voltage = np.linspace(0, VDD, 141)
    # 2 fF from 1.4 V to 0.6 V at 40 uA is 40 ps
    assert model.write_time(2e-15, voltage, np.full_like(voltage, 40e-6), VDD, 0.6) == pytest.approx(40e-12)


def test_write_against_a_stronger_pull_up_does_not_finish():
    voltage = np.linspace(0, VDD, 141)
    net = np.where(voltage > 1.0, -5e-6, 40e-6)
    assert model.write_time(2e-15, voltage, net, VDD, 0.6) is None


# Margin spread

def test_failure_probability_of_the_macro_at_three_sigma():
    distance, log_cell, log_macro = model.failure_probability(0.3, 0.1)
    p_cell = 1.3498980316e-3
    assert distance == pytest.approx(3.0)
    assert log_cell == pytest.approx(math.log10(p_cell), rel=1e-6)
    assert log_macro == pytest.approx(math.log10(1 - (1 - p_cell) ** 256), rel=1e-6)


def test_failure_probability_far_out_stays_finite():
    _, log_cell, log_macro = model.failure_probability(40.0, 1.0)
    assert log_cell < -300 and log_macro == pytest.approx(log_cell + math.log10(256), abs=1e-6)


def test_negative_margin_fails_most_cells():
    distance, log_cell, _ = model.failure_probability(-0.1, 0.1)
    assert distance == pytest.approx(-1.0) and 10 ** log_cell == pytest.approx(0.8413447, rel=1e-6)


# Testbench plumbing

CELL = """.subckt bitcell BL BLB WL VDD VSS
XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2
.ends bitcell"""


def test_shifted_device_gets_a_gate_source_of_the_right_sign():
    text = model_bench.shifted(CELL, "bitcell", "bitcell_open", {"XPDL": 0.02, "XPUL": 0.02}, ports=("Q", "QB"))
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "bitcell_open", "BL", "BLB", "WL", "VDD", "VSS", "Q", "QB"]
    assert "VSHIFT_XPDL QB_XPDL QB -0.02" in lines
    assert "VSHIFT_XPUL QB_XPUL QB 0.02" in lines
    assert lines[1].split()[2] == "QB_XPDL" and lines[-1] == ".ends bitcell"


def test_shifting_a_missing_device_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.shifted(CELL, "bitcell", "bitcell_open", {"XPGL": 0.02})


def test_missing_figure_and_garbled_table_fail(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"a": 1.0}, "a", "b")
    (tmp_path / "read_current.txt").write_text("1.4 -5e-5\n1.3 oops\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path, "read_current.txt", 1)
    with pytest.raises(model_bench.BenchError):
        model_bench.table(tmp_path, "absent.txt", 1)


def test_printed_figures_are_parsed_and_errors_are_not_passed():
    match = model_bench.FIGURE.match("access_ns = 3.9438870000e+00")
    assert match and float(match.group(2)) == pytest.approx(3.943887)
    assert model_bench.FAILURE.search("Error: no such vector")


def test_write_from_word_line_adds_the_climb_to_the_flip_voltage():
    # 10-90% in 100 ps at 1.4 V: from 0.7 V to 1.26 V (half of 1.12 V) is 50 ps
    assert model.write_from_word_line((0.0, 100e-12), VDD, 1.26, 30e-12) == pytest.approx(80e-12)
    with pytest.raises(model.ModelError):
        model.write_from_word_line((100e-12, 0.0), VDD, 1.26, 30e-12)
