import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import macro_check

BENCH = Path(macro_check.__file__).resolve().parent
VDD = 1.4


def expectations(name):
    return json.loads((BENCH / f"{name}.json").read_text())


def ideal_checkerboard(expect, alias=None, disturb=None, stuck=None):
    """Samples of a memory that works, or that has one planted slip.

    alias(word) gives the word actually reached; disturb = (row, column, cycle) flips
    that cell after the given cycle; stuck = (row, column) never takes a write.
    """
    cycles = expect["cycles"]
    state = {(c["row"], c["column"]): 1 - c["target"] for c in expect["cells"]}
    memory_q = [0] * expect["bits"]
    history = [dict(state)]
    outputs = [list(memory_q)]
    for index, cycle in enumerate(cycles):
        word = alias(cycle["word"]) if alias else cycle["word"]
        cells = [(word >> 1, 2 * bit + (word & 1)) for bit in range(expect["bits"])]
        if cycle["kind"] == "write":
            for bit, cell in enumerate(cells):
                if cell != stuck:
                    state[cell] = (cycle["data"] >> bit) & 1
        elif cycle["kind"] == "read":
            memory_q = [state[cell] for cell in cells]
        if disturb and index == disturb[2]:
            key = disturb[:2]
            state[key] = 1 - state[key]
        history.append(dict(state))
        outputs.append(list(memory_q))
    time = np.arange(len(history)) * expect["period"]
    samples = {}
    for bit in range(expect["bits"]):
        samples[f"v(q{bit})"] = np.array([VDD * out[bit] for out in outputs])
    for cell in expect["cells"]:
        key = (cell["row"], cell["column"])
        name = f"v(xmacro.xcolumn{key[1]}.xcell{key[0]}_q)"
        samples[name] = np.array([VDD * h[key] for h in history])
    for cell in expect["held"]:
        name = f"v(xmacro.xcolumn{cell['column']}.xcell{cell['row']}_q)"
        samples[name] = np.full(len(history), VDD * cell["value"])
    return time, samples


def test_working_memory_has_no_error_and_no_flip():
    expect = expectations("checkerboard")
    assert macro_check.checkerboard_counts(expect, *ideal_checkerboard(expect), VDD) == (0, 0)


def test_aliased_predecoder_input_is_caught():
    # A4 wired to both inputs of its predecoder: words 8-15 land on rows 0-3, 16-23 on 12-15
    expect = expectations("checkerboard")

    def alias(word):
        row = word >> 1
        a4 = (row >> 3) & 1
        row = (row & 0b0111) | (a4 << 3)
        row = (row & 0b1011) | (a4 << 2)
        return (row << 1) | (word & 1)

    errors, flips = macro_check.checkerboard_counts(expect, *ideal_checkerboard(expect, alias=alias), VDD)
    # rows 4 to 11 are never opened: 8 rows of 16 cells keep their complement
    assert errors >= 128
    # rows 12 to 15 take the words of rows 8 to 11 before their own writes
    assert flips == 64


def test_one_disturbed_cell_counts_one_flip_and_its_read():
    expect = expectations("checkerboard")
    # row 3, column 6 (word 6 or 7) is upset by the write of word 20 (cycle 21)
    errors, flips = macro_check.checkerboard_counts(
        expect, *ideal_checkerboard(expect, disturb=(3, 6, 21)), VDD)
    assert flips == 1
    assert errors == 2  # the cell after the write pass, and its bit read back


def test_unwritable_cell_is_an_error_not_a_flip():
    expect = expectations("checkerboard")
    errors, flips = macro_check.checkerboard_counts(
        expect, *ideal_checkerboard(expect, stuck=(9, 4)), VDD)
    assert (errors, flips) == (2, 0)


def test_a_start_that_already_holds_the_pattern_is_refused():
    expect = expectations("checkerboard")
    time, samples = ideal_checkerboard(expect)
    name = "v(xmacro.xcolumn5.xcell2_q)"
    samples[name] = samples[name].copy()
    samples[name][0] = VDD - samples[name][0]
    with pytest.raises(macro_check.BenchError):
        macro_check.checkerboard_counts(expect, time, samples, VDD)


def test_spare_row_cells_are_checked_and_a_flip_among_them_counts():
    expect = expectations("checkerboard")
    assert len(expect["held"]) == 16 and {cell["row"] for cell in expect["held"]} == {16}
    time, samples = ideal_checkerboard(expect)
    name = "v(xmacro.xcolumn9.xcell16_q)"
    samples[name] = samples[name].copy()
    samples[name][20:] = VDD - samples[name][20:]
    assert macro_check.checkerboard_counts(expect, time, samples, VDD) == (0, 1)
    samples[name][:] = VDD - samples[name][0]
    with pytest.raises(macro_check.BenchError):
        macro_check.checkerboard_counts(expect, time, samples, VDD)


def ideal_function(expect, wrong=None, glitch_row=None, q_moves=False):
    step = expect["step"]
    stop = max([r["strobe"] for r in expect["reads"]] + [c["time"] for c in expect.get("states", [])]) + 2e-9
    time = np.arange(0, stop, step)
    samples = {name: np.zeros_like(time) for name in expect["vectors"]}
    for read in expect["reads"]:
        for bit in range(expect["bits"]):
            level = (read["data"] >> bit) & 1
            if wrong == (read["cycle"], bit):
                level = 1 - level
            samples[f"v(q{bit})"][time >= read["strobe"] - 5e-9] = VDD * level
    for cycle in expect["deselected"]:
        inside = (time > cycle["start"] + 2e-9) & (time < cycle["start"] + 3e-9)
        if glitch_row is not None:
            samples[f"v(xmacro.wl{glitch_row})"][inside] = 0.5 * VDD
        if q_moves:
            samples["v(q3)"][inside] = VDD - samples["v(q3)"][inside]
    return time, samples


def test_function_counts_each_wrong_bit():
    expect = expectations("function")
    assert macro_check.function_errors(expect, *ideal_function(expect), VDD) == 0
    first = expect["reads"][0]["cycle"]
    assert macro_check.function_errors(expect, *ideal_function(expect, wrong=(first, 2)), VDD) == 1


def test_function_catches_a_word_line_or_q_moving_when_deselected():
    expect = expectations("function")
    assert macro_check.function_errors(expect, *ideal_function(expect, glitch_row=15), VDD) == 1
    assert macro_check.function_errors(expect, *ideal_function(expect, q_moves=True), VDD) == 1


def write_samples(path, time, samples, vectors):
    columns = []
    for name in vectors:
        columns += [time, samples[name]]
    np.savetxt(path, np.column_stack(columns))


def run_cli(folder, bench):
    return subprocess.run([sys.executable, str(BENCH / "macro_check.py"), bench],
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_command_prints_both_counts(tmp_path):
    expect = expectations("checkerboard")
    time, samples = ideal_checkerboard(expect)
    write_samples(tmp_path / "samples.txt", time, samples, expect["vectors"])
    result = run_cli(tmp_path, "checkerboard")
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout and "flips = 0" in result.stdout


def test_command_fails_on_missing_or_short_samples(tmp_path):
    assert run_cli(tmp_path, "checkerboard").returncode != 0
    (tmp_path / "samples.txt").write_text("0 1 0 1\n")
    result = run_cli(tmp_path, "checkerboard")
    assert result.returncode != 0
    assert "errors" not in result.stdout


SETTLE = 0.6e-9        # the compare settles 0.6 ns after the edge
WLE_RISE = 1.0e-9      # and WLE rises 1.0 ns after it


def ideal_repair(expect, opened=None, late_miss=None):
    """Samples of a repaired run that works, or with one access's word line replaced by
    `opened` = (cycle, name), or the accessed group's MISS settling after WLE in cycle
    `late_miss`."""
    time, samples = ideal_function(expect)
    for name in expect["vectors"]:
        samples.setdefault(name, np.zeros_like(time))
    state = {"v(xmacro.eql)": 0.0, "v(xmacro.eqh)": 0.0}
    for group in range(4):
        samples[f"v(xmacro.miss{group})"][:] = VDD
    for access in expect["accesses"]:
        inside = (time >= access["start"]) & (time < access["stop"])
        word_line = access["word_line"]
        if opened and opened[0] == access["cycle"]:
            word_line = opened[1]
        samples[word_line][inside & (time > access["start"] + WLE_RISE) & (time < access["start"] + 2e-9)] = VDD
        samples["v(xmacro.wle)"][inside & (time > access["start"] + WLE_RISE - 0.05e-9)
                                 & (time < access["start"] + 2e-9)] = VDD
        spare = access["word_line"] == "v(xmacro.swl)"
        settle = access["start"] + (WLE_RISE + 0.2e-9 if late_miss == access["cycle"] else SETTLE)
        new = {"v(xmacro.eql)": VDD if spare else 0.0, "v(xmacro.eqh)": VDD if spare else 0.0}
        for name, level in new.items():
            before = inside & (time < access["start"] + SETTLE)
            samples[name][before] = state[name]
            samples[name][inside & ~before] = level
            samples[name][time >= access["stop"]] = level
        miss = samples[f"v(xmacro.miss{access['group']})"]
        miss[inside & (time >= settle)] = 0.0 if spare else VDD
        miss[inside & (time < settle)] = VDD if spare else 0.0
        state = new
    for check in expect["states"]:
        for cell in check["cells"]:
            name = f"v(xmacro.xcolumn{cell['column']}.xcell{cell['row']}_q)"
            samples[name][np.abs(time - check["time"]) < 1e-9] = VDD * cell["value"]
    return time, samples


def test_repaired_run_that_works_has_no_error_and_its_lead():
    expect = expectations("function_repair")
    time, samples = ideal_repair(expect)
    assert macro_check.repair_errors(expect, time, samples, VDD) == 0
    lead, wrong = macro_check.compare_lead(expect, time, samples, VDD)
    assert lead == pytest.approx(WLE_RISE - 0.05e-9 - SETTLE, abs=2 * expect["step"])
    assert wrong == 0


def test_repaired_run_catches_a_main_row_opening_in_place_of_the_spare():
    expect = expectations("function_repair")
    spare = next(a for a in expect["accesses"] if a["word_line"] == "v(xmacro.swl)")
    row = expect["reads"][0]["word"] >> 1
    time, samples = ideal_repair(expect, opened=(spare["cycle"], f"v(xmacro.wl{row})"))
    # the spare row's line stays low and a main one opens
    assert macro_check.repair_errors(expect, time, samples, VDD) == 2


def test_repaired_run_catches_a_replaced_cell_that_took_data():
    expect = expectations("function_repair")
    time, samples = ideal_repair(expect)
    cell = next(c for c in expect["states"][-1]["cells"] if c["row"] == 5)
    name = f"v(xmacro.xcolumn{cell['column']}.xcell5_q)"
    samples[name][:] = VDD * (1 - cell["value"])
    assert macro_check.repair_errors(expect, time, samples, VDD) == 2


def test_a_miss_that_settles_after_wle_gives_a_negative_lead_and_an_error():
    expect = expectations("function_repair")
    spare = next(a for a in expect["accesses"] if a["word_line"] == "v(xmacro.swl)")
    lead, wrong = macro_check.compare_lead(expect, *ideal_repair(expect, late_miss=spare["cycle"]), VDD)
    assert wrong == 1
    assert lead < 0


def test_repair_command_prints_errors_and_lead(tmp_path):
    expect = expectations("function_repair")
    time, samples = ideal_repair(expect)
    write_samples(tmp_path / "samples.txt", time, samples, expect["vectors"])
    result = run_cli(tmp_path, "function_repair")
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout and "compare_lead_ps = " in result.stdout
