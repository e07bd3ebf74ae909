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


# Bitline and sense line

GATE_V = np.linspace(0.0, VDD, 141)
GATE_ON = np.where(GATE_V >= 0.7, 1.0, 0.0) * 50e-6 + 1e-12
GRID = np.linspace(0.0, VDD, 71)
FAST_RISE, LATE_FALL = (1.0e-9, 1.001e-9), (3.0e-9, 3.001e-9)


def conductance(g):
    return model.mux_current(GRID, GRID, g * (GRID[:, None] - GRID[None, :]))


def saturating(current, floor=0.0):
    # full current once the sense line is 50 mV above the bitline, none below the floor
    drive = np.clip((GRID[:, None] - GRID[None, :]) / 0.05, 0.0, 1.0) * np.clip((GRID[:, None] - floor) / 0.05, 0.0, 1.0)
    return model.mux_current(GRID, GRID, current * drive)


def split(mux, current=flat(20e-6), c_bitline=20e-15, c_sense=10e-15, leakage=0.0, fall=LATE_FALL, sae=1.5e-9,
          voltage=FLAT_V):
    return model.split_at_sae(c_bitline, c_sense, voltage, current, mux, leakage, VDD, FAST_RISE, fall, sae,
                              GATE_V, GATE_ON)


def test_sense_line_through_a_conductance_lags_the_shared_discharge():
    # 20 uA for 0.5 ns into 20 and 10 fF joined by 100 uS: the pair falls 1/3 V together and
    # the sense line lags by C_b / (C_b + C_s) of a difference that settles at I tau / C_b,
    # tau = 1 / (G (1/C_s + 1/C_b)) = 66.7 ps
    tau = 1 / (100e-6 * (1 / 10e-15 + 1 / 20e-15))
    lag = 20e-6 * tau / 20e-15 * (1 - math.exp(-0.5e-9 / tau))
    expect = 20e-6 * 0.5e-9 / 30e-15 - 20 / 30 * lag
    assert split(conductance(100e-6)) == pytest.approx(expect, rel=3e-3)


def test_sense_line_falls_at_the_mux_current_once_the_bitline_is_down():
    # the cell empties the bitline within tens of ps; the 10 fF sense line then falls at
    # 10 uA, 1 V/ns, for about 0.3 ns
    strong = 1e-3 * FLAT_V
    assert split(saturating(10e-6), current=strong, sae=1.3e-9) == pytest.approx(0.3, rel=2e-2)
    # twice the mux current, twice the split; the cell's strength no longer matters
    assert split(saturating(20e-6), current=strong, sae=1.3e-9) == pytest.approx(0.6, rel=2e-2)
    assert split(saturating(10e-6), current=2 * strong, sae=1.3e-9) == pytest.approx(0.3, rel=2e-2)


def test_sense_line_stops_where_the_mux_turns_off():
    assert split(saturating(10e-6, floor=1.1), current=1e-3 * FLAT_V, sae=2.5e-9) == pytest.approx(0.3, abs=0.03)


def test_charge_shares_once_the_word_line_has_closed():
    # 10 fC taken from 30 fF, then the lines settle together before SAE
    early = (1.5e-9, 1.501e-9)
    assert split(conductance(100e-6), fall=early, sae=3.0e-9) == pytest.approx(1 / 3, rel=3e-3)


def test_leakage_of_the_other_bitline_reduces_the_split():
    clean = split(conductance(100e-6))
    leaky = split(conductance(100e-6), leakage=1e-9)
    # 16 cells (15 main rows and the spare) of 1 nA for 0.5 ns on 30 fF is 0.27 mV
    assert clean - leaky == pytest.approx(16 * 1e-9 * 0.5e-9 / 30e-15, rel=1e-2)


def test_no_split_before_the_word_line_rises():
    assert split(conductance(100e-6), sae=0.9e-9) == pytest.approx(0.0, abs=1e-6)


def test_bitline_below_the_cell_sweep_fails():
    with pytest.raises(model.ModelError):
        split(conductance(1e-3), voltage=FLAT_V[50:], current=flat(50e-6)[50:], sae=2.5e-9)


@pytest.mark.parametrize("bad", [
    lambda: model.mux_current(GRID[::-1], GRID, np.zeros((71, 71))),
    lambda: model.mux_current(GRID, GRID, np.zeros((71, 70))),
    lambda: model.mux_current(GRID, GRID, np.full((71, 71), np.nan)),
    lambda: model.mux_current(GRID[:1], GRID, np.zeros((1, 71))),
    lambda: split(conductance(1e-4), c_sense=0.0),
    lambda: split(conductance(1e-4), current=flat(50e-6)[:-1]),
    lambda: model.word_line([1e-9], (2e-9, 1e-9), (3e-9, 4e-9), VDD),
])
def test_garbled_read_inputs_fail(bad):
    with pytest.raises(model.ModelError):
        bad()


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

def read_case(current=20e-6):
    # a stiff mux, so that the sense line follows the bitline: 20 uA for 0.5 ns on 20 fF
    taps = {"rise": FAST_RISE, "fall": LATE_FALL, "sae": 1.5e-9}
    bitline = {"c_bitline": 19e-15, "c_sense": 1e-15, "mux": conductance(1e-3), "voltage": FLAT_V,
               "current": flat(current), "leakage": 0.0, "vdd": VDD, "gate_voltage": GATE_V, "gate_current": GATE_ON}
    return taps, bitline


def access_case(sense, output, offset=5e-3):
    taps, bitline = read_case()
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


# Read margin

def test_split_sigma_adds_the_read_devices_in_power():
    # 0.5 V/V on 40 mV and 0.3 V/V on 30 mV: 20 and 9 mV
    assert model.read_split_sigma([-0.5, -0.3], [0.04, 0.03]) == pytest.approx(math.hypot(0.02, 0.009))
    assert model.read_split_sigma([-0.5, 0.3], [0.04, 0.03]) == pytest.approx(math.hypot(0.02, 0.009))


def test_read_margin_combines_split_and_offset_in_power():
    # 60 and 80 mV give 100 mV, so a 300 mV split is 3 sigmas; a cell fails on either data value
    distance, log_cell, log_macro = model.read_failure_probability(0.3, 0.08, 0.0, 0.06)
    p_cell = 2 * 1.3498980316e-3
    assert distance == pytest.approx(3.0)
    assert log_cell == pytest.approx(math.log10(p_cell), rel=1e-6)
    assert log_macro == pytest.approx(math.log10(1 - (1 - p_cell) ** 256), rel=1e-6)


@pytest.mark.parametrize("offset_mean", [0.02, -0.02])
def test_offset_mean_takes_from_the_worse_data_value_in_either_sign(offset_mean):
    # 2.8 sigmas for one value and 3.2 for the other
    distance, log_cell, _ = model.read_failure_probability(0.3, 0.08, offset_mean, 0.06)
    assert distance == pytest.approx(2.8)
    assert 10 ** log_cell == pytest.approx(2.5551303e-3 + 6.8713794e-4, rel=1e-6)


def test_read_margin_far_out_stays_finite():
    distance, log_cell, log_macro = model.read_failure_probability(4.0, 0.06, 0.0, 0.08)
    assert distance == pytest.approx(40.0)
    assert log_cell < -300 and log_macro == pytest.approx(log_cell + math.log10(256), abs=1e-6)


def test_a_split_near_the_offset_fails_the_macro():
    distance, log_cell, log_macro = model.read_failure_probability(0.01, 0.0, 0.0, 0.02)
    assert distance == pytest.approx(0.5)
    assert 10 ** log_cell == pytest.approx(2 * 0.3085375, rel=1e-6)
    assert log_macro == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (0.3, -0.01, 0.0, 0.01),
    (0.3, 0.02, 0.0, 0.0),
    (float("nan"), 0.02, 0.0, 0.01),
    (0.3, 0.02, float("inf"), 0.01),
    (0.3, float("nan"), 0.0, 0.01),
])
def test_garbled_read_margin_inputs_fail(arguments):
    with pytest.raises(model.ModelError):
        model.read_failure_probability(*arguments)


def test_split_sensitivity_is_the_current_lost_over_the_shift():
    # 1 uA less for 0.5 ns on 20 fF is 25 mV, over a 20 mV shift; an untouched device moves nothing
    taps, bitline = read_case()
    weaker = {"voltage": FLAT_V, "current": flat(19e-6), "gate_voltage": GATE_V, "gate_current": GATE_ON}
    same = {"voltage": FLAT_V, "current": flat(20e-6), "gate_voltage": GATE_V, "gate_current": GATE_ON}
    slopes = model_bench.split_sensitivities(taps, bitline, [weaker, same])
    assert slopes[0] == pytest.approx(-0.025 / model_bench.SHIFT, rel=1e-2)
    assert slopes[1] == pytest.approx(0.0, abs=1e-9)
    assert model.read_split(taps, bitline) == pytest.approx(0.5, rel=5e-3)


def test_split_sensitivity_follows_the_word_line_current_too():
    # the word line climbs 1.4 V/ns from 0.14 V at 1 ns, so a cell that turns on at 0.84 V in
    # place of 0.7 V starts 0.1 ns later: 0.6 V of split becomes 0.5 V
    taps, bitline = read_case()
    taps = {"rise": (1.0e-9, 1.8e-9), "fall": (3.0e-9, 3.001e-9), "sae": 2.0e-9}
    later = np.where(GATE_V >= 0.84, 1.0, 0.0) * 50e-6 + 1e-12
    curves = {"voltage": FLAT_V, "current": flat(20e-6), "gate_voltage": GATE_V, "gate_current": later}
    assert model.read_split(taps, bitline) == pytest.approx(0.6, rel=2e-2)
    slope = model_bench.split_sensitivities(taps, bitline, [curves])[0]
    assert slope * model_bench.SHIFT == pytest.approx(-0.1, rel=2e-2)


# Testbench plumbing

def write_mux_sweep(path, sense, bitline, current):
    # wrdata of a nested sweep: inner source, its current, inner source again, outer voltage
    with open(path, "w") as handle:
        for b in bitline:
            for s in sense:
                handle.write(f" {s:.8e} {-current(s, b):.8e} {s:.8e} {b:.8e}\n")


def test_mux_table_is_read_by_sense_line_and_bitline_with_the_current_positive(tmp_path):
    sense, bitline = np.linspace(0, VDD, 15), np.linspace(0, VDD, 8)
    write_mux_sweep(tmp_path / "mux.txt", sense, bitline, lambda s, b: 1e-4 * (s - 2 * b))
    s, b, current = model_bench.mux_table(tmp_path / "mux.txt")
    assert s == pytest.approx(sense) and b == pytest.approx(bitline)
    assert current.shape == (15, 8)
    # sense line high and bitline low pass current into the bitline, and the reverse
    assert current[-1, 0] == pytest.approx(1e-4 * VDD)
    assert current[0, -1] == pytest.approx(-2e-4 * VDD)
    assert model.mux_current(s, b, current)((VDD, 0.0)) == pytest.approx(1e-4 * VDD)


def test_a_mux_sweep_that_is_not_a_whole_grid_fails(tmp_path):
    sense, bitline = np.linspace(0, VDD, 15), np.linspace(0, VDD, 8)
    write_mux_sweep(tmp_path / "mux.txt", sense, bitline, lambda s, b: 1e-4 * (s - b))
    lines = (tmp_path / "mux.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    (tmp_path / "text.txt").write_text("\n".join(lines[:5] + ["0.1 0.2 oops 0.3"]) + "\n")
    (tmp_path / "flat.txt").write_text("\n".join(lines[:15]) + "\n")
    for name in ("short.txt", "text.txt", "flat.txt", "absent.txt"):
        with pytest.raises(model_bench.BenchError):
            model_bench.mux_table(tmp_path / name)


def test_read_curves_turn_the_source_current_into_the_cell_current(tmp_path):
    sweep = np.linspace(VDD, 0.05, 28)
    np.savetxt(tmp_path / "read_xpgl_read_current.txt", np.column_stack([sweep, -40e-6 * sweep / VDD]))
    np.savetxt(tmp_path / "read_xpgl_gate_current.txt", np.column_stack([sweep[::-1], -40e-6 * sweep[::-1] / VDD]))
    curves = model_bench.read_curves(tmp_path, "read_xpgl")
    assert curves["current"][0] == pytest.approx(40e-6) and curves["voltage"][0] == pytest.approx(VDD)
    assert curves["gate_current"][-1] == pytest.approx(40e-6) and curves["gate_voltage"][-1] == pytest.approx(VDD)
    (tmp_path / "read_xpgl_gate_current.txt").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.read_curves(tmp_path, "read_xpgl")


def test_read_sweeps_shift_the_named_device_and_write_named_files():
    circuit = model_bench.cell_circuit(VDD, {"XPGL": 0.02})
    assert "VSHIFT_XPGL WL_XPGL WL -0.02" in circuit
    sweeps = model_bench.read_sweeps(VDD, "read_xpgl")
    assert "wrdata read_xpgl_read_current.txt i(vbl)" in sweeps
    assert "wrdata read_xpgl_gate_current.txt i(vbl)" in sweeps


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


def test_transistor_read_deck_takes_the_preamble_and_the_project_top_level():
    body = model_bench.macro_body((ROOT / "bench" / "model_read.sp").read_text())
    assert ".param vdd" not in body and ".include spice/" not in body
    assert f'.include "{ROOT / "spice" / "ullvar.spice"}"' in body
    assert "let access_ns = 1e9 * vecmax(accesses)" in body


@pytest.mark.parametrize("deck", [
    "* title\n.param vdd=1.8\n.include spice/column.spice\n.include spice/control.spice\n",
    "* title\n.include spice/ullvar.spice\n",
])
def test_a_macro_deck_with_a_stray_include_or_no_supply_parameter_fails(deck):
    with pytest.raises(model_bench.BenchError):
        model_bench.macro_body(deck)


def test_transistor_read_deck_reads_word_30_then_toggles_every_bit_from_word_31():
    import make_benches
    text = (ROOT / "bench" / "model_read.sp").read_text()
    for word, data in ((30, 0x55), (31, 0xAA)):
        for bit in range(make_benches.BITS):
            node = make_benches.cell_node(*make_benches.cell_of(word, bit))
            assert f".ic v({node})={'{vdd}' if (data >> bit) & 1 else '0'}" in text
    assert text.count("trig v(clk) val=$&half rise=2 ") == make_benches.BITS
    assert "VCENIN cen_in 0 PWL(0.000n 0)" in text and "VWENIN wen_in 0 PWL(0.000n {vdd})" in text
    # D falls from 0xAA to 0x00 for the toggle read, as after the read deck's write
    assert "VD1IN d1_in 0 PWL(0.000n {vdd} 15.000n {vdd} 15.100n 0)" in text
    assert "VD0IN d0_in 0 PWL(0.000n 0)" in text
