#!/usr/bin/env python3
"""Energy a cycle by sub-block, from the power testbench's run with one supply a group.

Usage: python3 bench/energy_detail.py RUN_FOLDER OUT_FOLDER
RUN_FOLDER is the power testbench's run folder at tt (cells.spice and run.sp, as
`signoff sim signoff/ullvar.toml power --corner tt --out ...` leaves them). The cells are
rewritten so that every device on VDD in the control, delay line, column and sense amplifier
takes its group's own supply, the deck gets a source and a charge measure a group, and ngspice
runs it in OUT_FOLDER. Prints pJ a cycle for each group: the average of the eight cycles, the
write cycle at 125 ns and the read cycle at 145 ns, then the same by the groups of the
revised energy budget.
"""

import re
import subprocess
import sys
from pathlib import Path

import make_benches
from make_benches import PERIOD, make_ullvar

# Device or instance name prefixes inside the schematic blocks, first match wins
CONTROL = [("XCB", "clock buffer"), ("XREG_GO", "CEN register"), ("XREG_WEN", "WEN register"),
           ("XREG_A", "address registers"), ("XREG_D", "data registers"), ("XPB", "PRE_N driver"),
           ("XWX", "WLE driver"), ("XWI", "WLE driver"), ("XWL", "WLE driver"), ("XSA", "SAE driver"), ("XBO", "BOOST driver"),
           ("XWS", "WSEL drivers"), ("XRC", "RSEL drivers"), ("XRS", "RSEL drivers")]
SENSE = [("XPRECHARGE", "sense line precharge"), ("XEQUALIZE", "sense line precharge"),
         ("XRESET", "sense amplifier reset"), ("XLATCH", "sense amplifier latch"),
         ("XBUFFER", "sense amplifier buffers"), ("XDRIVE", "sense amplifier drivers")]

# The extracted column names its devices by number, so its groups go by the nets a device
# touches (lower case), first match wins.
COLUMN = [(r"xcell\d+_", "cells"), (r"xboost_plate$", "kick plate driver"), (r"xboost_", "boost logic"),
          (r"xdriver_", "write drivers"), (r"pre_n$", "bitline precharge"), (r"rsel_n$", "read mux")]

# Instances of the top level that get a supply of their own
TOP = [("XPREDECODER", "predecoder"), ("XROWDECODER", "row decoder"), ("XCOMPARE", "repair compare"),
       ("XSPAREROW", "spare row path"), ("XOUTPUT", "output stages")]

# The power testbench's own window, and a write and a read from the middle of it (the power
# sequence alternates, write first)
_, _, START, STOP = make_benches.power_sequence()
AVERAGE = (START, STOP)
CYCLES = round((STOP - START) / PERIOD)
WRITE_CYCLE = (START + 4 * PERIOD, START + 5 * PERIOD)
READ_CYCLE = (START + 5 * PERIOD, START + 6 * PERIOD)

# The deck's source of each block group, which keeps what the split leaves on it
BLOCK_SOURCE = re.compile(rf"V({'|'.join(make_ullvar.SUPPLIES)})\s+vdd_\w+\s+0\b", re.I)


def node(group):
    return "vgroup_" + re.sub(r"\W+", "_", group.lower()).strip("_")


def classify(block, line):
    """The group of one device or instance line inside block, or None for a block that keeps
    its supply. A line of a split block that matches no group is an error."""
    name = line.split()[0].upper()
    if block == "control":
        table = CONTROL
    elif block == "sense_amp":
        table = SENSE
    elif block == "delay_line":
        return "delay stages" if re.match(r"XS\d+$", name) else "window " + name[1:].lower()
    elif block == "column":
        nets = line.lower().split()[1:]
        for pattern, group in COLUMN:
            if any(re.match(pattern, net) for net in nets):
                return group
        raise ValueError(f"column device matches no group: {line}")
    else:
        return None
    for prefix, group in table:
        if name.startswith(prefix):
            return group
    raise ValueError(f"{block} line matches no group: {line}")


def split_cells(text):
    """(cells text with group supplies, groups in order of first use)."""
    groups, out, block = [], [], None
    for line in text.splitlines():
        opening = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if opening:
            block = opening.group(1).lower()
        elif re.match(r"\.ends", line, re.I):
            block = None
        elif block and line[:1].upper() == "X" and re.search(r"\bVDD\b", line):
            group = classify(block, line)
            if group:
                if group not in groups:
                    groups.append(group)
                line = re.sub(r"\bVDD\b", node(group), line)
        out.append(line)
    return "\n".join(out) + "\n", groups


def measures(groups, sources):
    """Sources and measures for the new groups, and measures for the deck's own block
    sources (sources: {group: source}), which keep what the split left on them, wiring
    capacitance to VDD for one."""
    new = [group for group in groups if group not in sources]
    lines = [f".global {' '.join(node(group) for group in new)}"]
    lines += [f"V{node(group)} {node(group)} 0 {{vdd}}" for group in new]
    current = {group: f"i({sources.get(group, 'v' + node(group))})" for group in groups}
    lines += [".control", "save v(vdrv) " + " ".join(current.values()),
              f"tran 50p {STOP * 1e9:.0f}n", f"meas tran supply find v(vdrv) at={START * 1e9:.0f}n"]
    for index, group in enumerate(groups):
        for tag, (start, stop) in (("avg", AVERAGE), ("write", WRITE_CYCLE), ("read", READ_CYCLE)):
            lines.append(f"meas tran q{tag}{index} integ {current[group]} from={start:g} to={stop:g}")
        lines.append(f"let e{index} = -1e12 * supply * qavg{index} / {CYCLES}")
        lines.append(f"let w{index} = -1e12 * supply * qwrite{index}")
        lines.append(f"let r{index} = -1e12 * supply * qread{index}")
        lines.append(f"echo \"group {index} $&e{index} $&w{index} $&r{index}\"")
    lines += [".endc"]
    return lines


def split_deck(text, groups):
    """(the power deck with the split cells, the top-level groups and the new measures, every
    group in the order of its measures)."""
    groups, out, skipping, sources = list(groups), [], False, {}
    for line in text.splitlines():
        block_source = BLOCK_SOURCE.match(line)
        if block_source:
            group = f"rest of {block_source.group(1).lower()}"
            groups.append(group)
            sources[group] = f"v{block_source.group(1).lower()}"
        if line.strip() == ".include cells.spice":
            line = ".include cells_split.spice"
        for prefix, group in TOP:
            if line.upper().startswith(prefix):
                if group not in groups:
                    groups.append(group)
                line = re.sub(r"\bVDD_\w+\b", node(group), line)
        if line.startswith(".control"):
            skipping = True
            continue
        if skipping:
            skipping = not line.startswith(".endc")
            continue
        out.append(line)
    if skipping:
        raise ValueError("the deck's .control block has no .endc")
    if len(sources) != len(make_ullvar.SUPPLIES):
        raise ValueError(f"the deck has {len(sources)} of the {len(make_ullvar.SUPPLIES)} block supplies")
    end = max(index for index, line in enumerate(out) if line.strip().lower() == ".end")
    return "\n".join(out[:end] + measures(groups, sources) + out[end:]) + "\n", groups


def read_log(text, groups):
    """{group: (average, write, read)} in pJ; every group must have printed three numbers."""
    found = {}
    for match in re.finditer(r"^group (\d+) (\S+) (\S+) (\S+)\s*$", text, re.M):
        found[int(match.group(1))] = tuple(float(value) for value in match.groups()[1:])
    missing = [group for index, group in enumerate(groups) if index not in found]
    if missing:
        raise ValueError(f"no energy printed for {', '.join(missing)}")
    return {group: found[index] for index, group in enumerate(groups)}


# The groups of the revised energy budget, pJ a cycle, and the sub-blocks that make them up.
# The bitline precharge puts back what the open row took, so its read cycle is the read
# bitlines and its write cycle the written and half-selected ones (half of each a cycle).
BUDGET = [
    ("Bitlines on writes, written and half-selected", 0.57, ["bitline precharge:write"]),
    ("Bitlines on reads", 0.15, ["bitline precharge:read"]),
    ("Kick plates", 0.88, ["kick plate driver"]),
    ("Boost logic and write drivers", 0.25, ["boost logic", "write drivers"]),
    ("Precharge line (PRE_N)", 0.18, ["PRE_N driver"]),
    ("Clock buffer and registers", 0.50, ["clock buffer", "CEN register", "WEN register",
                                          "address registers", "data registers"]),
    ("WLE, SAE, BOOST, WSEL and RSEL drivers", 0.35, ["WLE driver", "SAE driver", "BOOST driver",
                                                      "WSEL drivers", "RSEL drivers"]),
    ("One-shot stages and windows", 0.35, ["delay stages", "window *"]),
    ("Decoder and word line", 0.32, ["predecoder", "row decoder", "repair compare", "spare row path"]),
    ("Sense amplifiers and outputs", 0.50, ["sense amplifier *", "sense line precharge", "output stages"]),
    ("Other (cells, read mux, wiring to VDD)", None, ["cells", "read mux", "rest of *"]),
]


def budget(energy):
    """[(budget group, pJ a cycle, budget)]; every sub-block must fall in exactly one group, or
    in two by its write and its read cycle."""
    rows, used = [], {}
    for name, limit, members in BUDGET:
        total = 0.0
        for member in members:
            group, _, cycle = member.partition(":")
            pattern = re.compile(re.escape(group).replace(r"\*", ".*") + "$")
            for sub, (average, write, read) in energy.items():
                if not pattern.match(sub):
                    continue
                used.setdefault(sub, []).append(cycle)
                total += {"": average, "write": write / 2, "read": read / 2}[cycle]
        rows.append((name, total, limit))
    # a sub-block counts once: whole, or as its write and its read cycle
    twice = [sub for sub, cycles in used.items() if sorted(cycles) not in ([""], ["read", "write"])]
    missing = [sub for sub in energy if sub not in used]
    if twice or missing:
        raise ValueError(f"sub-blocks in no budget group: {missing}; in two: {twice}")
    return rows


def budget_table(energy):
    rows = budget(energy)
    width = max(len(name) for name, _, _ in rows)
    lines = [f"{'budget group':<{width}}  {'pJ':>7}  {'budget':>7}"]
    for name, value, limit in rows:
        mark = "" if limit is None else f"{limit:7.2f}" + ("  over" if value > limit else "")
        lines.append(f"{name:<{width}}  {value:7.3f}  {mark}")
    lines.append(f"{'total':<{width}}  {sum(value for _, value, _ in rows):7.3f}  "
                 f"{sum(limit for _, _, limit in rows if limit is not None):7.2f}")
    return "\n".join(lines)


def table(energy):
    rows = sorted(energy.items(), key=lambda item: -item[1][0])
    width = max(len(group) for group in energy)
    lines = [f"{'group':<{width}}  {'cycle':>7}  {'write':>7}  {'read':>7}"]
    lines += [f"{group:<{width}}  {a:7.3f}  {w:7.3f}  {r:7.3f}" for group, (a, w, r) in rows]
    total = [sum(values[k] for values in energy.values()) for k in range(3)]
    lines.append(f"{'total':<{width}}  {total[0]:7.3f}  {total[1]:7.3f}  {total[2]:7.3f}")
    return "\n".join(lines)


def main(run_folder, out_folder):
    run_folder, out_folder = Path(run_folder), Path(out_folder)
    cells, groups = split_cells((run_folder / "cells.spice").read_text())
    deck, groups = split_deck((run_folder / "run.sp").read_text(), groups)
    out_folder.mkdir(parents=True, exist_ok=True)
    (out_folder / "cells_split.spice").write_text(cells)
    (out_folder / "run.sp").write_text(deck)
    (out_folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out_folder, capture_output=True, text=True)
    (out_folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise SystemExit(f"ngspice failed ({result.returncode}), see {out_folder / 'run.log'}")
    energy = read_log(result.stdout, groups)
    text = table(energy) + "\n\n" + budget_table(energy)
    (out_folder / "table.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
