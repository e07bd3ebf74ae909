#!/usr/bin/env python3
"""Types out the macro-level testbenches and the expectations their checks read.

Each deck drives the pins from PWL sources through two bench inverters on a supply of
their own (VDRV), so that the macro's current is measured alone, and loads each Q with
15 fF.  Run it after changing a sequence: python3 bench/make_benches.py
"""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "spice"))
import make_ullvar  # noqa: E402

ROWS = 16
SPARE = 16              # the spare row's cells are xcell16 of every column
COLUMNS = 16
BITS = 8
WORDS = 32
PERIOD = 20e-9          # 50 MHz
OFFSET = 5e-9           # first rising edge; samples at multiples of PERIOD fall 5 ns before an edge
EDGE = 100e-12
Q_LOAD = "15f"

# Setup and hold at the pins, as the datasheet gives them.  The function bench holds
# every input valid only inside this window and drives the opposite value outside it.
SETUP = 0.5e-9
HOLD = 0.5e-9

BUFFER = """\
* bench input buffer: two kit inverters on VDRV
.subckt bench_buffer IN OUT VDRV VSS
XP1 MID IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2 OUT MID VDRV VDRV sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends bench_buffer
"""

PINS = ["CEN", "WEN"] + [f"A{k}" for k in range(5)] + [f"D{k}" for k in range(BITS)]
REPAIR_PINS = ["RED_EN"] + [f"RED_A{k}" for k in range(4)]


def cell_of(word, bit):
    """Row and column of bit `bit` of word `word`."""
    return word >> 1, 2 * bit + (word & 1)


def cell_node(row, column, node="q"):
    return f"xmacro.xcolumn{column}.xcell{row}_{node}"


def checkerboard_value(word):
    """0x00 or 0xFF, so that the cells alternate along rows and columns."""
    row = word >> 1
    return 0xFF if (row + word) & 1 else 0x00


class Sequence:
    """Cycles of pin values, one rising clock edge each."""

    def __init__(self, duty=0.5, windowed=False, nbl_en=1):
        self.duty = duty
        self.windowed = windowed
        self.nbl_en = nbl_en
        self.cycles = []
        self.repair = (0, 0)

    def add(self, **cycle):
        self.cycles.append(dict(cycle, RED_EN=self.repair[0], RED_A=self.repair[1]))

    def idle(self):
        self.add(CEN=1, WEN=1, address=0, data=0, kind="idle")

    def write(self, address, data):
        self.add(CEN=0, WEN=0, address=address, data=data, kind="write")

    def read(self, address):
        self.add(CEN=0, WEN=1, address=address, data=0, kind="read")

    def deselect(self, address, data, repair=None):
        """CEN high with a write set up: nothing may move. The repair pins take their new
        value (RED_EN, RED_A) inside this cycle, which is the only time they may change."""
        if repair is not None:
            self.repair = repair
        self.add(CEN=1, WEN=0, address=address, data=data, kind="deselect")

    @staticmethod
    def reached(cycle):
        """(row, spare) that the cycle's address reaches with the cycle's repair pins."""
        row = cycle["address"] >> 1
        return row, bool(cycle["RED_EN"] and row == cycle["RED_A"])

    def edge(self, index):
        return OFFSET + index * PERIOD

    @property
    def stop(self):
        return len(self.cycles) * PERIOD + PERIOD

    @staticmethod
    def level(cycle, pin):
        if pin in ("CEN", "WEN", "RED_EN"):
            return cycle[pin]
        if pin.startswith("RED_A"):
            return (cycle["RED_A"] >> int(pin[5:])) & 1
        if pin[0] == "A":
            return (cycle["address"] >> int(pin[1:])) & 1
        return (cycle["data"] >> int(pin[1:])) & 1

    def pin_points(self, pin):
        """(time, level) corners of one pin's waveform."""
        points = []
        previous = self.level(self.cycles[0], pin)
        points.append((0.0, previous))
        for index, cycle in enumerate(self.cycles):
            value = self.level(cycle, pin)
            if self.windowed:
                start = self.edge(index) - SETUP - EDGE
                stop = self.edge(index) + HOLD
                points.append((start, 1 - value))
                points.append((start + EDGE, value))
                points.append((stop, value))
                points.append((stop + EDGE, 1 - value))
            else:
                change = self.edge(index) - (1 - self.duty) * PERIOD
                if index and value != previous:
                    points.append((change, previous))
                    points.append((change + EDGE, value))
            previous = value
        return points

    def repair_points(self, pin):
        """A repair pin changes a quarter period after the edge of the deselected cycle that
        sets it, while CEN is high, and holds through every access."""
        points = [(0.0, self.level(self.cycles[0], pin))]
        for index, cycle in enumerate(self.cycles[1:], 1):
            value, previous = self.level(cycle, pin), self.level(self.cycles[index - 1], pin)
            if value != previous:
                assert cycle["kind"] == "deselect"
                change = self.edge(index) + PERIOD / 4
                points += [(change, previous), (change + EDGE, value)]
        return points

    def clock_points(self):
        points = [(0.0, 0)]
        for index in range(len(self.cycles)):
            rise = self.edge(index)
            fall = rise + self.duty * PERIOD
            points += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
        return points

    def pwl(self, points):
        text = " ".join(f"{time * 1e9:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
        return f"PWL({text})"

    def sources(self):
        lines = ["* pins"]
        lines.append(f"VCLKIN clk_in 0 {self.pwl(self.clock_points())}")
        lines.append("XBUFCLK clk_in clk vdrv 0 bench_buffer")
        for pin in PINS:
            name = pin.lower()
            lines.append(f"V{pin}IN {name}_in 0 {self.pwl(self.pin_points(pin))}")
            lines.append(f"XBUF{pin} {name}_in {name} vdrv 0 bench_buffer")
        level = "{vdd}" if self.nbl_en else "0"
        lines.append(f"VNBLIN nbl_en_in 0 {level}")
        lines.append("XBUFNBL nbl_en_in nbl_en vdrv 0 bench_buffer")
        for pin in REPAIR_PINS:
            name = pin.lower()
            points = self.repair_points(pin)
            if len(points) == 1:
                lines.append(f"V{pin}IN {name}_in 0 {'{vdd}' if points[0][1] else '0'}")
            else:
                lines.append(f"V{pin}IN {name}_in 0 {self.pwl(points)}")
            lines.append(f"XBUF{pin} {name}_in {name} vdrv 0 bench_buffer")
        return "\n".join(lines)


def macro_instance(split=False):
    pins = "clk cen wen " + " ".join(f"a{k}" for k in range(5)) + " "
    pins += " ".join(f"d{k}" for k in range(BITS)) + " nbl_en "
    pins += " ".join(pin.lower() for pin in REPAIR_PINS) + " "
    pins += " ".join(f"q{k}" for k in range(BITS))
    if split:
        supplies = " ".join(f"vdd_{group}" for group in make_ullvar.SUPPLIES)
        lines = [f"XMACRO {pins} {supplies} 0 ullvar_split"]
    else:
        lines = [f"XMACRO {pins} vdd 0 ullvar"]
    lines += [f"CQ{k} q{k} 0 {Q_LOAD}" for k in range(BITS)]
    return "\n".join(lines)


def initial_conditions(values):
    """values[(row, column)] = 0 or 1, the level of node q."""
    lines = ["* every cell starts from a set state, and the one-shot idle (its set flop cleared).",
             "* One node a cell is enough to set it; ngspice's operating point scans the matrix row",
             "* of every forced node at each iteration, so forcing qb as well doubles its cost. The",
             "* direct Newton attempt failed on the array in every run looked at and is skipped.",
             ".options noopiter",
             ".ic v(xmacro.xcontrol.xreg_go.s)=0"]
    for (row, column), value in sorted(values.items()):
        lines.append(f".ic v({cell_node(row, column)})={'{vdd}' if value else '0'}")
    return "\n".join(lines)


def header(title, sequence, split=False):
    if split:
        top = [make_ullvar.netlist(split=True)]
        supplies = [f"V{group.upper()} vdd_{group} 0 {{vdd}}" for group in make_ullvar.SUPPLIES]
    else:
        top = [".include spice/ullvar.spice", ""]
        supplies = ["VDD vdd 0 {vdd}"]
    return "\n".join([
        f"* Ullvar {title}",
        "* Generated by bench/make_benches.py; edit that script, not this file.",
        "",
        ".param vdd=1.8",
        ".include spice/column.spice",
        ".include spice/wire_loads.spice",
        *top,
        BUFFER,
        *supplies,
        "VDRV vdrv 0 {vdd}",
        "",
        sequence.sources(),
        "",
        macro_instance(split),
        "",
    ])


def write_deck(name, text, expectations=None):
    (HERE / f"{name}.sp").write_text(text)
    if expectations is not None:
        (HERE / f"{name}.json").write_text(json.dumps(expectations, indent=1) + "\n")


def sampled_control(names, tran, interp=True):
    """A .control block that runs `tran` and writes the named vectors to samples.txt."""
    return "\n".join([
        ".options interp" if interp else "* the solver's own points are written",
        ".control",
        "save " + " ".join(names),
        tran,
        "wrdata samples.txt " + " ".join(names),
        ".endc",
        ".end",
    ]) + "\n"


def function_bench():
    sequence = Sequence(duty=0.3, windowed=True)
    pattern = {0: 0xA5, 1: 0x5A, 30: 0x3C, 31: 0xC3}
    sequence.idle()
    for word, data in pattern.items():
        sequence.write(word, data)
    sequence.read(0)
    sequence.read(31)
    sequence.deselect(0, 0xFF)
    sequence.read(1)
    sequence.read(30)
    sequence.read(0)

    # written cells start from the complement; the rest hold zeros
    values = {(row, column): 0 for row in range(ROWS + 1) for column in range(COLUMNS)}
    for word, data in pattern.items():
        for bit in range(BITS):
            values[cell_of(word, bit)] = 1 - ((data >> bit) & 1)

    step = 50e-12
    word_lines = [f"v(xmacro.wl{r})" for r in range(ROWS)] + ["v(xmacro.swl)"]
    names = [f"v(q{k})" for k in range(BITS)] + word_lines
    reads = []
    deselected = []
    for index, cycle in enumerate(sequence.cycles):
        if cycle["kind"] == "read":
            reads.append(dict(cycle=index, word=cycle["address"], data=pattern[cycle["address"]],
                              strobe=sequence.edge(index) + PERIOD - 1e-9))
        if cycle["kind"] == "deselect":
            deselected.append(dict(cycle=index, start=sequence.edge(index), stop=sequence.edge(index + 1)))
    text = header("function testbench: four writes, five reads and a deselected cycle, 30% duty", sequence)
    text += initial_conditions(values) + "\n\n"
    # The solver's step is capped at 200 ps, which resolves the read word line at every corner,
    # and its own points are written: with interpolated output and a cap above the output
    # step, ngspice 45 stops writing points part of the way through the run.
    text += sampled_control(names, f"tran {step * 1e12:.0f}p {sequence.stop * 1e9:.0f}n 0 0.2n", interp=False)
    write_deck("function", text, dict(step=step, vectors=names, bits=BITS, word_lines=word_lines,
                                      reads=reads, deselected=deselected))


def function_repair_bench():
    """Repaired accesses: RED_EN rises with RED_A = 0011 (row 3), then RED_A moves to 0101
    (row 5). Between them the two addresses differ in every pair of RED_A bits but one, and
    each pair differs in one of them, so a swap of any two bits shows."""
    sequence = Sequence(duty=0.3, windowed=True)
    sequence.idle()
    sequence.deselect(6, 0xFF, repair=(1, 0b0011))
    sequence.write(6, 0x96)     # spare row, column 0
    sequence.write(7, 0x69)     # spare row, column 1
    sequence.write(5, 0xC3)     # row 2
    sequence.write(8, 0x3C)     # row 4
    sequence.read(6)
    sequence.read(5)
    sequence.read(8)
    sequence.deselect(10, 0x00, repair=(1, 0b0101))
    sequence.write(10, 0x5A)    # spare row, column 0 again
    sequence.write(9, 0xA5)     # row 4, column 1
    sequence.read(10)
    sequence.read(9)
    sequence.read(7)            # row 3 is a main row again and holds its start
    sequence.read(11)           # the spare row's column 1, written as word 7

    def cells(row, parity, data):
        return {(row, 2 * bit + parity): (data >> bit) & 1 for bit in range(BITS)}

    # The replaced rows 3 and 5 start at ones, and every written cell at the complement of
    # what it takes. The spare row's column 1 starts at ~0x69 and column 0 at ~0x96.
    replaced = (3, 5)
    held = {key: value for row in replaced for parity in (0, 1) for key, value in cells(row, parity, 0xFF).items()}
    values = {(row, column): 0 for row in range(ROWS + 1) for column in range(COLUMNS)}
    values.update(held)
    written = {**cells(SPARE, 0, 0x96), **cells(SPARE, 1, 0x69), **cells(2, 1, 0xC3), **cells(4, 0, 0x3C),
               **cells(4, 1, 0xA5)}
    values.update({key: 1 - value for key, value in written.items()})

    # cell states on the nodes: at the second repair's deselected cycle and at the end
    first = {**cells(SPARE, 0, 0x96), **cells(SPARE, 1, 0x69), **cells(2, 1, 0xC3), **cells(4, 0, 0x3C), **held}
    final = {**cells(SPARE, 0, 0x5A), **cells(SPARE, 1, 0x69), **cells(2, 1, 0xC3), **cells(4, 0, 0x3C),
             **cells(4, 1, 0xA5), **held}
    middle = next(index for index, cycle in enumerate(sequence.cycles) if cycle["RED_A"] == 0b0101)

    memory = {}
    reads = []
    accesses = []
    deselected = []
    for index, cycle in enumerate(sequence.cycles):
        row, spare = Sequence.reached(cycle)
        key = (SPARE if spare else row, cycle["address"] & 1)
        if cycle["kind"] == "write":
            memory[key] = cycle["data"]
        if cycle["kind"] in ("write", "read"):
            accesses.append(dict(cycle=index, start=sequence.edge(index), stop=sequence.edge(index + 1),
                                 word_line="v(xmacro.swl)" if spare else f"v(xmacro.wl{row})", group=row >> 2))
        if cycle["kind"] == "read":
            start = 0xFF if row in replaced and not spare else 0
            reads.append(dict(cycle=index, word=cycle["address"], data=memory.get(key, start),
                              strobe=sequence.edge(index) + PERIOD - 1e-9))
        if cycle["kind"] == "deselect":
            deselected.append(dict(cycle=index, start=sequence.edge(index), stop=sequence.edge(index + 1)))

    step = 50e-12
    word_lines = [f"v(xmacro.wl{r})" for r in range(ROWS)] + ["v(xmacro.swl)"]
    checked = sorted(set(first) | set(final))
    names = ([f"v(q{k})" for k in range(BITS)] + word_lines
             + [f"v({cell_node(row, column)})" for row, column in checked] + ["v(xmacro.wle)", "v(xmacro.eql)", "v(xmacro.eqh)"] + [f"v(xmacro.miss{k})" for k in range(4)])
    states = [dict(time=sequence.edge(middle), cells=[dict(row=r, column=c, value=v) for (r, c), v in sorted(first.items())]),
              dict(time=sequence.stop - 1e-9, cells=[dict(row=r, column=c, value=v) for (r, c), v in sorted(final.items())])]
    text = header("function testbench, repaired accesses: the spare row in place of rows 3 and 5, 30% duty", sequence)
    text += initial_conditions(values) + "\n\n"
    text += sampled_control(names, f"tran {step * 1e12:.0f}p {sequence.stop * 1e9:.0f}n 0 0.2n", interp=False)
    write_deck("function_repair", text, dict(step=step, vectors=names, bits=BITS, word_lines=word_lines,
                                             reads=reads, deselected=deselected, accesses=accesses,
                                             states=states))


def checkerboard_bench(name, nbl_en, title):
    sequence = Sequence(duty=0.5, nbl_en=nbl_en)
    sequence.idle()
    for word in range(WORDS):
        sequence.write(word, checkerboard_value(word))
    for word in range(WORDS):
        sequence.read(word)

    target = {}
    for word in range(WORDS):
        for bit in range(BITS):
            target[cell_of(word, bit)] = (checkerboard_value(word) >> bit) & 1
    start = {key: 1 - value for key, value in target.items()}

    # With RED_EN low the spare row is never selected, so its cells are unselected cells on
    # every written column and must hold their start, a checkerboard of their own.
    held = {(SPARE, column): column & 1 for column in range(COLUMNS)}
    start.update(held)

    cells = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    names = [f"v(q{k})" for k in range(BITS)] + [f"v({cell_node(row, column)})" for row, column in cells + list(held)]
    cycles = []
    for index, cycle in enumerate(sequence.cycles):
        cycles.append(dict(kind=cycle["kind"], word=cycle["address"],
                           data=checkerboard_value(cycle["address"])))
    text = header(title, sequence)
    text += initial_conditions(start) + "\n\n"
    # Output is interpolated to one point a cycle, 15 ns after each edge, which keeps
    # 280 saved nodes small, and the run ends at the last read's sample. The solver's step
    # is left to its error control with ngspice's default truncation tolerance: the 1 ns cap
    # that it had before moved no sampled level by a microvolt, and the one-shot's edges in a
    # read at tt, 1.40 V fall on the same points with it and without it. A tolerance of 10
    # read 72 bits wrong there (the one-shot ended a read 0.8 ns early), and 14 read levels
    # wrong before that.
    stop = sequence.stop - PERIOD
    text += sampled_control(names, f"tran {PERIOD * 1e9:.0f}n {stop * 1e9:.0f}n 0 {PERIOD * 1e9:.0f}n")
    write_deck(name, text, dict(period=PERIOD, vectors=names, bits=BITS,
                                cells=[dict(row=row, column=column, target=target[(row, column)])
                                       for row, column in cells],
                                held=[dict(row=row, column=column, value=value)
                                      for (row, column), value in held.items()],
                                cycles=cycles))


def read_bench():
    # Q holds 0x55 from the first read, then word 31 is rewritten to 0xAA and read:
    # every bit toggles, four rising and four falling.
    sequence = Sequence(duty=0.5)
    sequence.idle()
    sequence.write(31, 0x55)
    sequence.read(31)
    sequence.write(31, 0xAA)
    sequence.read(31)
    # then the same toggle from the spare row, repaired in place of row 15
    sequence.deselect(31, 0x00, repair=(1, 15))
    sequence.write(31, 0x55)
    sequence.read(31)
    values = {(row, column): 0 for row in range(ROWS + 1) for column in range(COLUMNS)}
    edge = sequence.edge(4)
    spare_edge = sequence.edge(7)
    lines = [
        ".control",
        "save v(vdd) v(clk) " + " ".join(f"v(q{k})" for k in range(BITS)),
        f"tran 50p {sequence.stop * 1e9:.0f}n",
        "wrdata read_wave.txt v(clk) " + " ".join(f"v(q{k})" for k in range(BITS)),
        "meas tran supply find v(vdd) at=1n",
        "let half = supply / 2",
    ]

    def toggle(prefix, data, rise, at, vector, figure):
        """The slowest Q of a read of `data` that toggles every bit, from clock rise `rise`."""
        for bit in range(BITS):
            direction = "rise" if (data >> bit) & 1 else "fall"
            lines.append(f"meas tran {prefix}{bit} trig v(clk) val=$&half rise={rise} "
                         f"targ v(q{bit}) val=$&half {direction}=1 td={at * 1e9:.1f}n")
        lines.append(f"compose {vector} values " + " ".join(f"{prefix}{bit}" for bit in range(BITS)))
        lines.append(f"let {figure} = 1e9 * vecmax({vector})")

    toggle("access", 0xAA, 5, edge, "accesses", "access_ns")
    lines.append("print access_ns")
    toggle("spare", 0x55, 8, spare_edge, "spares", "spare_access_ns")
    lines.append("let spare_slower_pct = 100 * (spare_access_ns / access_ns - 1)")
    lines += ["print spare_access_ns", "print spare_slower_pct", ".endc", ".end"]
    text = header("read testbench: clock to Q of a read that toggles every bit, from a main row and from the spare row", sequence)
    text += initial_conditions(values) + "\n\n" + "\n".join(lines) + "\n"
    write_deck("read", text)


def model_read_bench():
    # The read deck's main-row toggle in two cycles, for the model testbench's transistor read.
    # Word 30 starts at 0x55 and word 31 at 0xAA, so a real read of word 30 puts 0x55 on Q and
    # leaves the sense amplifiers and output stages as a read does before the toggle read.
    # D carries 0xAA through the first read and falls to 0x00 for the toggle read, as it does
    # after the read deck's write: four data registers switching on the measured edge slow Q
    # by 7 ps at fs, 1.98 V, 125 C.
    sequence = Sequence(duty=0.5)
    sequence.add(CEN=0, WEN=1, address=30, data=0xAA, kind="read")
    sequence.read(31)
    values = {(row, column): 0 for row in range(ROWS + 1) for column in range(COLUMNS)}
    for word, data in ((30, 0x55), (31, 0xAA)):
        for bit in range(BITS):
            values[cell_of(word, bit)] = (data >> bit) & 1

    # the run ends as the clock falls, well after Q has settled at every corner
    edge = sequence.edge(1)
    stop = edge + sequence.duty * PERIOD
    lines = [
        ".control",
        "save v(vdd) v(clk) " + " ".join(f"v(q{k})" for k in range(BITS)),
        f"tran 50p {stop * 1e9:.0f}n",
        "meas tran supply find v(vdd) at=1n",
        "let half = supply / 2",
    ]
    for bit in range(BITS):
        direction = "rise" if (0xAA >> bit) & 1 else "fall"
        lines.append(f"meas tran access{bit} trig v(clk) val=$&half rise=2 "
                     f"targ v(q{bit}) val=$&half {direction}=1 td={edge * 1e9:.1f}n")
    lines += ["compose accesses values " + " ".join(f"access{bit}" for bit in range(BITS)),
              "let access_ns = 1e9 * vecmax(accesses)", "print access_ns", ".endc", ".end"]
    text = header("model read testbench: clock to Q of a read of word 31 that toggles every bit, after a read of word 30",
                  sequence)
    text += initial_conditions(values) + "\n\n" + "\n".join(lines) + "\n"
    write_deck("model_read", text)


def power_sequence():
    """Alternating write and read over both columns and four rows, averaged over 8 cycles."""
    sequence = Sequence(duty=0.5)
    sequence.idle()
    sequence.idle()
    words = [0, 9, 22, 31]
    for index, word in enumerate(words):
        sequence.write(word, 0x5A if index & 1 else 0xA5)
        sequence.read(word)
    values = {(row, column): (row + column) & 1 for row in range(ROWS + 1) for column in range(COLUMNS)}
    start, stop = sequence.edge(2), sequence.edge(2 + 2 * len(words))
    return sequence, values, start, stop


def power_bench():
    # The power sequence with one supply source a block group, which add up to the macro's
    # supply. Energy a cycle is the group's charge over the 8 measured cycles times the supply.
    sequence, values, start, stop = power_sequence()
    cycles = round((stop - start) / PERIOD)
    groups = list(make_ullvar.SUPPLIES)
    lines = [".control", "save v(vdrv) " + " ".join(f"i(v{group})" for group in groups), f"tran 50p {stop * 1e9:.0f}n"]
    lines.append(f"meas tran supply find v(vdrv) at={start * 1e9:.0f}n")
    for group in groups:
        lines.append(f"meas tran charge_{group} integ i(v{group}) from={start * 1e9:.0f}n to={stop * 1e9:.0f}n")
        lines.append(f"let energy_{group}_pj = -1e12 * charge_{group} * supply / {cycles}")
        lines.append(f"print energy_{group}_pj")
    total = " + ".join(f"energy_{group}_pj" for group in groups)
    lines += [f"let energy_pj = {total}", "print energy_pj",
              f"let supply_uw = energy_pj * 1e-12 / {PERIOD:g} * 1e6", "print supply_uw", ".endc", ".end"]
    text = header("power testbench: alternating write and read at 50 MHz, a supply source for each block group",
                  sequence, split=True)
    text += initial_conditions(values) + "\n\n" + "\n".join(lines) + "\n"
    write_deck("power", text)


def standby_bench():
    # one write, then the clock stops low; leakage is averaged once the one-shot is idle
    sequence = Sequence(duty=0.5)
    sequence.idle()
    sequence.write(13, 0x96)
    values = {(row, column): (row * 3 + column) & 1 for row in range(ROWS + 1) for column in range(COLUMNS)}
    stop = sequence.edge(2) + 60e-9
    lines = [
        ".control",
        "save i(vdd)",
        f"tran 50p {stop * 1e9:.0f}n",
        f"meas tran leak_a avg i(vdd) from={(stop - 20e-9) * 1e9:.0f}n to={stop * 1e9:.0f}n",
        "let leak_ua = -1e6 * leak_a",
        "print leak_ua",
        ".endc",
        ".end",
    ]
    text = header("standby testbench: supply current with the clock stopped after a write", sequence)
    text += initial_conditions(values) + "\n\n" + "\n".join(lines) + "\n"
    write_deck("standby", text)


if __name__ == "__main__":
    function_bench()
    function_repair_bench()
    checkerboard_bench("checkerboard", 1, "checkerboard testbench: 32 writes then 32 reads, assist on")
    checkerboard_bench("checkerboard_noassist", 0,
                       "checkerboard testbench with the assist off (NBL_EN low)")
    read_bench()
    power_bench()
    standby_bench()
    model_read_bench()
