#!/usr/bin/env python3
"""Ullvar model testbench: block testbenches, the model, and the transistor read at one corner.

signoff runs it once a corner with the extracted column in $SIGNOFF_NETLIST; the periphery is
schematic, as in the macro testbenches. Figures go to stdout as "name = value".
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import snm  # noqa: E402
import write_margin  # noqa: E402
import ullvar_model as model  # noqa: E402

PERIPHERY = ["control", "delay_line", "compare", "predecoder", "row_decoder", "spare_row", "sense_amp", "output", "wire_loads"]

# threshold shift of the sensitivity runs; 20 mV stands well above the offset bisection's
# 0.5 mV bracket and is still a small signal for the latch
SHIFT = 0.02

# sense-amplifier devices whose mismatch sets the offset, one of each pair; the precharge,
# reset and buffer devices are off or act after the decision
SENSE_DEVICES = ["XINPUT", "XLATCHN", "XLATCHP"]
CELL_DEVICES = ["XPDL", "XPDR", "XPGL", "XPGR", "XPUL", "XPUR"]

# splits for the regeneration fit (V at the source; the sense lines see about 95%)
REGENERATION_SPLITS = [0.03, 0.06, 0.12, 0.25, 0.5]

# copies of each device shape in the mismatch array
COPIES = 100


class BenchError(RuntimeError):
    pass


# Netlist text

def subckt_text(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"{path}: no subcircuit {name}")
    return match.group(0)


def device_lines(text):
    """(name, drain, gate, source, bulk, model) of every kit MOSFET in a subcircuit."""
    devices = {}
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 6 and tokens[0].upper().startswith("X") and "fet_01v8" in tokens[5]:
            devices[tokens[0].upper()] = tokens
    return devices


def shifted(text, name, new_name, shifts, ports=()):
    """Copy of a subcircuit renamed, with extra ports, and with the threshold of each named
    device raised by the given volts through a source in series with its gate."""
    devices = device_lines(text)
    lines = text.splitlines()
    header = lines[0].split()
    if header[1].lower() != name.lower():
        raise BenchError(f"expected subcircuit {name}, found {header[1]}")
    lines[0] = " ".join([header[0], new_name] + header[2:] + list(ports))
    extra = []
    for device, volts in shifts.items():
        if device not in devices:
            raise BenchError(f"{name} has no device {device}")
        tokens = devices[device]
        gate = tokens[2]
        inner = f"{gate}_{device}"
        # an NMOS's threshold rises as its gate falls, a PMOS's as its gate rises
        sign = -1.0 if "nfet" in tokens[5] else 1.0
        extra.append(f"VSHIFT_{device} {inner} {gate} {sign * volts:.6g}")
        index = next(i for i, line in enumerate(lines) if line.split() and line.split()[0].upper() == device)
        tokens = lines[index].split()
        tokens[2] = inner
        lines[index] = " ".join(tokens)
    return "\n".join(lines[:-1] + extra + lines[-1:])


# Running ngspice

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no convergence", re.I)


def run(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {errors[:2]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"missing from the testbench output: {', '.join(missing)}")
    return [figures[name] for name in names]


def table(folder, name, columns):
    try:
        data = np.loadtxt(folder / name, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{name}: {exc}") from exc
    if data.shape[1] != 2 * columns or data.shape[0] < 3:
        raise BenchError(f"{name}: expected {2 * columns} columns, got {data.shape}")
    return data


class Corner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd

    def preamble(self, title, periphery=True, mismatch=False):
        header = self.header
        if mismatch:
            text = Path(self.header).read_text()
            if "MC_MM_SWITCH" not in text:
                raise BenchError("the corner's header has no mismatch switch")
            header = self.folder / "header_mismatch.spice"
            header.write_text(re.sub(r"MC_MM_SWITCH\s*=\s*0", "MC_MM_SWITCH=1", text))
        lines = [f"* {title}", f'.include "{header}"', f'.include "{self.netlist}"']
        if periphery:
            lines += [f'.include "{ROOT / "spice" / (block + ".spice")}"' for block in PERIPHERY]
        return "\n".join(lines) + "\n"


BUFFER = subckt_text(ROOT / "bench" / "read.sp", "bench_buffer")
# the bit-0 slice, whose own include of the bitcell is relative to the project
SLICE = (ROOT / "bench" / "slice.spice").read_text().replace(".include spice/bitcell.spice", "")


# Delay line and word line: the bit-0 slice reading word 31

def taps(corner):
    # The word line is down by 9.7 ns at ss, 1.30 V, -40 C, the slowest point of the model's
    # supply sweep, so the run stops at 12 ns.
    deck = corner.preamble("Ullvar model: clock to word line and SAE") + f"""
.include "{ROOT / 'spice' / 'bitcell.spice'}"
{SLICE}
{BUFFER}
VDD vdd 0 {{vdd}}
VDRV vdrv 0 {{vdd}}
VCLKIN clk_in 0 PWL(0 0 5n 0 5.1n {{vdd}} 10n {{vdd}} 10.1n 0)
XBUFCLK clk_in clk vdrv 0 bench_buffer
XBUFCEN 0 cen vdrv 0 bench_buffer
XBUFWEN vdrv wen vdrv 0 bench_buffer
XBUFA0 vdrv a0 vdrv 0 bench_buffer
XBUFA1 vdrv a1 vdrv 0 bench_buffer
XBUFA2 vdrv a2 vdrv 0 bench_buffer
XBUFA3 vdrv a3 vdrv 0 bench_buffer
XBUFA4 vdrv a4 vdrv 0 bench_buffer
XBUFD0 0 d0 vdrv 0 bench_buffer
XBUFNBL vdrv nbl_en vdrv 0 bench_buffer
XSLICE clk cen wen a0 a1 a2 a3 a4 d0 nbl_en 0 0 0 0 0 q0 vdd 0 slice
CQ0 q0 0 15f
.ic v(xslice.xcontrol.xreg_go.s)=0

.control
save v(clk) v(xslice.wl15) v(xslice.sae) v(vdd)
tran 20p 12n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran clock when v(clk)=$&half rise=1
let low = supply / 10
let high = 0.9 * supply
meas tran up_low when v(xslice.wl15)=$&low rise=1
meas tran up_high when v(xslice.wl15)=$&high rise=1
meas tran down_high when v(xslice.wl15)=$&high fall=1
meas tran down_low when v(xslice.wl15)=$&low fall=1
meas tran strobe when v(xslice.sae)=$&half rise=1
let rise_10 = up_low - clock
let rise_90 = up_high - clock
let fall_90 = down_high - clock
let fall_10 = down_low - clock
let sae = strobe - clock
print rise_10 rise_90 fall_90 fall_10 sae
.endc
.end
"""
    rise_10, rise_90, fall_90, fall_10, sae = need(run(corner.folder, "taps", deck),
                                                   "rise_10", "rise_90", "fall_90", "fall_10", "sae")
    return {"rise": (rise_10, rise_90), "fall": (fall_90, fall_10), "sae": sae}


# Bitline, sense line, read mux and the kick ratio, on the extracted column

# the mux table's grid steps (V), finer on the sense line, whose fall sets the split
MUX_SENSE_STEP = 0.025
MUX_BITLINE_STEP = 0.05


def mux_table(path):
    """Sense-line voltages, bitline voltages and the mux current between them (rows by sense
    line), from a wrdata file of a nested sweep with the sense line inner: the sense line's
    source current, then the bitline's voltage."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: {exc}") from exc
    if data.shape[1] != 4 or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected 4 columns of numbers, got {data.shape}")
    bitline = data[:, 3]
    inner = int(np.argmax(np.abs(bitline - bitline[0]) > 1e-9)) or bitline.size
    if inner < 2 or data.shape[0] % inner:
        raise BenchError(f"{path}: the sweep is not a whole grid")
    blocks = data.reshape(-1, inner, 4)
    sense = blocks[0, :, 0]
    if blocks.shape[0] < 2 or not (np.allclose(blocks[:, :, 0], sense, atol=1e-9)
                                   and np.allclose(blocks[:, :, 3], blocks[:, :1, 3], atol=1e-9)):
        raise BenchError(f"{path}: the sweep is not a whole grid")
    # the source delivers the mux's current, so its own current is negative
    return sense, blocks[:, 0, 3], -blocks[:, :, 1].T


def read_path(suffix, bitline, sense):
    """A read column with its mux on, the other column's mux off and the sense amplifier's input
    on the sense lines; precharge off and every word line low."""
    word_lines = " ".join("0" for _ in range(17))
    return f"""VBLB{suffix} blb{suffix} 0 {{vdd}}
VBLO{suffix} blo{suffix} 0 {{vdd}}
VBLBO{suffix} blbo{suffix} 0 {{vdd}}
XREAD{suffix} {word_lines} vdd 0 0 0 0 0 {sense} sblb{suffix} {bitline} blb{suffix} neg{suffix} vdd 0 column
XOTHER{suffix} {word_lines} vdd vdd 0 0 0 0 {sense} sblb{suffix} blo{suffix} blbo{suffix} nego{suffix} vdd 0 column
XSENSE{suffix} {sense} sblb{suffix} 0 vdd one{suffix} zero{suffix} vdd 0 sense_amp
"""


def mux(corner):
    """The read mux's current from the sense line into the bitline over both voltages."""
    vdd = corner.vdd
    deck = corner.preamble("Ullvar model: read mux current") + f"""
VDD vdd 0 {{vdd}}
VBLM blm 0 {{vdd}}
VSBLM sblm 0 {{vdd}}
{read_path("m", "blm", "sblm")}
.control
dc vsblm 0 {vdd} {MUX_SENSE_STEP} vblm 0 {vdd} {MUX_BITLINE_STEP}
wrdata mux.txt i(vsblm) v(blm)
.endc
.end
"""
    run(corner.folder, "mux", deck)
    return mux_table(corner.folder / "mux.txt")


def column(corner):
    probe = shifted(subckt_text(corner.netlist, "column"), "column", "column_probe", {}, ports=("xboost_plate",))
    if not re.search(r"\bxboost_plate\b", probe.split("\n", 1)[1]):
        raise BenchError("the column netlist has no net xboost_plate (the kick ratio needs the extraction)")
    word_lines = " ".join(f"wl{i}" for i in range(16)) + " 0"
    vdd = corner.vdd
    deck = corner.preamble("Ullvar model: bitline and sense-line capacitance, kick ratio") + probe + f"""

VDD vdd 0 {{vdd}}

* the bitline through the mux, sense line floating (the bitline of the offset testbench)
VBL bl 0 dc {{vdd}} ac 1
{read_path("", "bl", "sbl")}
* the bitline alone, sense line held
VBLA bla 0 dc {{vdd}} ac 1
VSBLA sbla 0 {{vdd}}
{read_path("a", "bla", "sbla")}
* the sense line alone, bitline held
VBLS bls 0 {{vdd}}
VSBLS sbls 0 dc {{vdd}} ac 1
{read_path("s", "bls", "sbls")}
* write of a 0 into cell 15 with the kick's clamp open; the plate carries the signal
VWL wl15 0 {{vdd}}
{''.join(f'VWL{i} wl{i} 0 0' + chr(10) for i in range(15))}VPLATE plate 0 dc 0 ac 1
VSBLK sblk 0 {{vdd}}
VSBLBK sblbk 0 {{vdd}}
XKICK {word_lines} vdd vdd vdd 0 vdd vdd sblk sblbk blk blbk negk vdd 0 plate column_probe
.nodeset v(xkick.xcell15_q)=0 v(xkick.xcell15_qb)={{vdd}}

.control
ac lin 1 100meg 100meg
let c_bl = abs(imag(i(vbl))) / (2 * pi * 100e6)
let c_bitline = abs(imag(i(vbla))) / (2 * pi * 100e6)
let c_sense = abs(imag(i(vsbls))) / (2 * pi * 100e6)
let kick_ratio = real(v(negk))
print c_bl c_bitline c_sense kick_ratio
.endc
.end
"""
    figures = run(corner.folder, "column", deck)
    c_bl, c_bitline, c_sense, kick_ratio = need(figures, "c_bl", "c_bitline", "c_sense", "kick_ratio")
    if not (0 < kick_ratio < 1):
        raise BenchError(f"the kick ratio {kick_ratio:g} is not between 0 and 1")
    return {"c_bl": c_bl, "c_bitline": c_bitline, "c_sense": c_sense, "kick_ratio": kick_ratio}


# Bitcell: read current, leakage, trip point, write current and node capacitance

def open_cell(shifts=None):
    return shifted(subckt_text(ROOT / "spice" / "bitcell.spice", "bitcell"), "bitcell", "bitcell_open",
                   shifts or {}, ports=("Q", "QB"))


def cell_circuit(vdd, shifts=None):
    """The open bitcell holding 0 on BL, with Q and QB free until the sweeps force them."""
    return open_cell(shifts) + f"""

VDD vdd 0 {{vdd}}
VWL wl 0 {{vdd}}
VBL bl 0 {{vdd}}
VBLB blb 0 {{vdd}}
VQ force 0 dc {vdd} ac 1
VQB forceb 0 0
RQ force q 1T
RQB forceb qb 1T
XCELL bl blb wl vdd 0 q qb bitcell_open
.nodeset v(q)=0 v(qb)={{vdd}}
"""


def read_sweeps(vdd, name):
    return f"""* read current into the cell holding 0 on BL, bitline from VDD down
dc vbl {vdd} 0 -0.005
wrdata {name}_read_current.txt i(vbl)

* the same against the word line, bitline at VDD
alter vbl dc = {vdd}
dc vwl 0 {vdd} 0.005
wrdata {name}_gate_current.txt i(vbl)
"""


def read_curves(folder, name):
    """Read current against the bitline and against the word line, as the model's bitline takes them."""
    read = table(folder, f"{name}_read_current.txt", 1)
    gate = table(folder, f"{name}_gate_current.txt", 1)
    return {"voltage": read[:, 0], "current": -read[:, 1], "gate_voltage": gate[:, 0], "gate_current": -gate[:, 1]}


def read_cell(corner, device):
    """Read currents of the cell with one device's threshold raised by SHIFT."""
    name = f"read_{device}".lower()
    deck = corner.preamble("Ullvar model: read current with a threshold shifted", periphery=False) + \
        cell_circuit(corner.vdd, {device: SHIFT}) + f"""
.control
{read_sweeps(corner.vdd, name)}.endc
.end
"""
    run(corner.folder, name, deck)
    return read_curves(corner.folder, name)


def split_sensitivities(timing, bitline, shifted_curves):
    """Split that one volt of each device's threshold moves, from the model's read with the read
    currents of the cell whose threshold was raised by SHIFT."""
    split = model.read_split(timing, bitline)
    return [(model.read_split(timing, {**bitline, **curves}) - split) / SHIFT for curves in shifted_curves]


def cell(corner, boost):
    vdd = corner.vdd
    deck = corner.preamble("Ullvar model: bitcell currents", periphery=False) + cell_circuit(vdd) + f"""
.control
{read_sweeps(vdd, "cell")}
* leakage of an unselected cell holding 0 on BL
alter vwl dc = 0
alter vbl dc = {vdd}
op
let leakage = -i(vbl)
print leakage

* the cell's trip: Q forced, QB answers
alter rq 1m
dc vq 0 {vdd} 0.002
wrdata inverter.txt v(qb)

* write: QB held low, the pass gate pulls Q against the pull-up
alter vwl dc = {vdd}
alter vbl dc = 0
alter rqb 1m
dc vq {vdd} 0 -0.005
wrdata write_current.txt i(vq)
alter vbl dc = {boost:.5f}
dc vq {vdd} 0 -0.005
wrdata write_current_boost.txt i(vq)

* node capacitance in the write, from the admittance at 100 MHz
alter vbl dc = 0
alter vq dc = {0.75 * vdd:.4f}
ac lin 1 100meg 100meg
let c_node = abs(imag(i(vq))) / (2 * pi * 100e6)
print c_node
.endc
.end
"""
    figures = run(corner.folder, "cell", deck)
    leakage, c_node = need(figures, "leakage", "c_node")
    inverter = table(corner.folder, "inverter.txt", 1)
    write = table(corner.folder, "write_current.txt", 1)
    write_boost = table(corner.folder, "write_current_boost.txt", 1)
    return {
        **read_curves(corner.folder, "cell"),
        "leakage": max(leakage, 0.0), "c_node": c_node,
        "trip": model.switching_threshold(inverter[:, 0], inverter[:, 1]),
        "write": (write[:, 0], -write[:, 1]), "write_boost": (write_boost[:, 0], -write_boost[:, 1]),
    }


# Sense amplifier and output stage

SENSE_AMP = subckt_text(ROOT / "spice" / "sense_amp.spice", "sense_amp")
OFFSET_DECK = (ROOT / "bench" / "sense_offset.sp").read_text()


def offset_body(c_bl):
    """The sense-offset testbench's circuit, bitlines at the measured capacitance."""
    body = OFFSET_DECK.split("\n", 1)[1]
    body = body.replace(".param vdd=1.8\n", "")
    body, count = re.subn(r"^(CBLB?\s+\S+\s+0\s+)20f", lambda m: f"{m.group(1)}{c_bl:.4g}", body, flags=re.M)
    if count != 2:
        raise BenchError(f"the sense-offset testbench has {count} bitline capacitors of 20 fF, not 2")
    return body


def regeneration(corner, c_bl):
    """SAE to the amplifier's output and output to Q, for each data value and split."""
    body = offset_body(c_bl).split(".control")[0]
    results = {}
    for value, sign, node, edge, state in (("one", 1, "one_n", "rise", "0"), ("zero", -1, "zero_n", "fall", "{vdd}")):
        other = "{vdd}" if state == "0" else "0"
        loop = "\n".join(f"""alterparam split = {sign * split}
reset
tran 10p 5n
meas tran strobe{i} when v(sae)=$&half rise=1
meas tran decided{i} when v({node})=$&half fall=1
meas tran shown{i} when v(q)=$&half {edge}=1
meas tran true{i} find v(sbl) at=strobe{i}
meas tran bar{i} find v(sblb) at=strobe{i}
let split{i} = {sign} * (true{i} - bar{i})
let sense{i} = decided{i} - strobe{i}
let output{i} = shown{i} - decided{i}
print split{i} sense{i} output{i}""" for i, split in enumerate(REGENERATION_SPLITS))
        deck = corner.preamble("Ullvar model: sense amplifier regeneration and output") + body + f"""
.ic v(q)={state} v(xoutput.q_n)={other}
.control
save v(sae) v({node}) v(q) v(sbl) v(sblb) v(vdd)
let half = {corner.vdd} / 2
{loop}
.endc
.end
"""
        figures = run(corner.folder, f"regeneration_{value}", deck)
        count = len(REGENERATION_SPLITS)
        splits = need(figures, *(f"split{i}" for i in range(count)))
        sense = need(figures, *(f"sense{i}" for i in range(count)))
        output = need(figures, *(f"output{i}" for i in range(count)))
        results[value] = (model.fit_regeneration(splits, sense), float(np.mean(output)))
    return results


def offset(corner, c_bl, device=None):
    body = offset_body(c_bl)
    amplifier = ""
    if device:
        amplifier = shifted(SENSE_AMP, "sense_amp", "sense_amp_shifted", {device: SHIFT})
        body, count = re.subn(r"^(XSENSE .*) sense_amp$", r"\1 sense_amp_shifted", body, flags=re.M)
        if count != 1:
            raise BenchError("the sense-offset testbench has no single XSENSE instance to shift")
    deck = corner.preamble("Ullvar model: sense-amplifier offset") + amplifier + "\n" + body
    name = f"offset_{device or 'nominal'}".lower()
    return need(run(corner.folder, name, deck), "offset_mv")[0] / 1000.0


# Threshold sigma of each device shape, from mismatched copies

def device_shapes(text, names):
    """{name: (kind, width, length)} of the named MOSFETs of a subcircuit, as the netlist sizes them."""
    devices = device_lines(text)
    shapes = {}
    for name in names:
        if name not in devices:
            raise BenchError(f"no device {name} to take a shape from")
        tokens = devices[name]
        size = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
        if "w" not in size or "l" not in size:
            raise BenchError(f"{name} has no w or l")
        kind = "nfet" if "nfet" in tokens[5] else "pfet"
        shapes[name] = (kind, float(size["w"]), float(size["l"]))
    return shapes


SHAPES = {**device_shapes(SENSE_AMP, SENSE_DEVICES),
          **device_shapes(subckt_text(ROOT / "spice" / "bitcell.spice", "bitcell"), CELL_DEVICES)}
# constant-current threshold: the gate voltage at which a copy carries 100 nA per square
THRESHOLD_CURRENT = 100e-9


def threshold_sigmas(corner):
    vdd = corner.vdd
    lines = [f"VDD vdd 0 {vdd}", f"VDRAIN drain 0 {vdd / 2}", "VGN gaten 0 0", f"VGP gatep 0 {vdd}"]
    shapes = sorted({SHAPES[device] for device in SHAPES})
    for s, (kind, width, length) in enumerate(shapes):
        area, perimeter = width * 0.29, 2 * (width + 0.29)
        source, gate, bulk = ("0", "gaten", "0") if kind == "nfet" else ("vdd", "gatep", "vdd")
        for i in range(COPIES):
            lines.append(f"VI{s}_{i} drain d{s}_{i} 0")
            lines.append(f"XM{s}_{i} d{s}_{i} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width} l={length} "
                         f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    currents = " ".join(f"i(vi{s}_{i})" for s in range(len(shapes)) for i in range(COPIES))
    deck = corner.preamble("Ullvar model: threshold mismatch of each device shape", periphery=False,
                           mismatch=True) + "\n".join(lines) + f"""

.control
dc vgn 0 {vdd} 0.005
wrdata mismatch_n.txt {currents}
alter vgn dc = 0
dc vgp {vdd} 0 -0.005
wrdata mismatch_p.txt {currents}
.endc
.end
"""
    run(corner.folder, "mismatch", deck)
    count = len(shapes) * COPIES
    sigma = {}
    for name, kind in (("mismatch_n.txt", "nfet"), ("mismatch_p.txt", "pfet")):
        data = np.loadtxt(corner.folder / name, ndmin=2)
        if data.shape[1] != 2 * count or data.shape[0] < 10:
            raise BenchError(f"{name}: expected {2 * count} columns, got {data.shape}")
        # gate-source voltage of the sweep
        overdrive = data[:, 0] if kind == "nfet" else vdd - data[:, 0]
        for s, shape in enumerate(shapes):
            if shape[0] != kind:
                continue
            columns = data[:, 1 + 2 * s * COPIES:2 * (s + 1) * COPIES:2]
            target = THRESHOLD_CURRENT * shape[1] / shape[2]
            sigma[shape] = model.threshold_spread(overdrive, np.abs(columns), target)
    return {device: sigma[shape] for device, shape in SHAPES.items()}


# Bitcell margins and their sensitivities

def margins(corner, boost, device=None):
    vdd = corner.vdd
    shifts = {device: SHIFT} if device else {}
    name = f"margin_{device or 'nominal'}".lower()
    deck = corner.preamble("Ullvar model: bitcell margins", periphery=False) + open_cell(shifts) + f"""

VDD vdd 0 {{vdd}}
VWL wl 0 {{vdd}}
VBL bl 0 {{vdd}}
VBLB blb 0 {{vdd}}
VRAMP ramp 0 0
BFORCE force 0 V={{vdd}}*v(ramp)
RFQ force q 1m
RFQB force qb 1T
XCELL bl blb wl vdd 0 q qb bitcell_open

.control
* read SNM, half-selected: word line and both bitlines at VDD
dc vramp 0 1 2.5m
wrdata {name}_qb_of_q.txt v(q) v(qb)
alter rfq 1T
alter rfqb 1m
dc vramp 0 1 2.5m
wrdata {name}_q_of_qb.txt v(qb) v(q)

* write margin: word line up with the low bitline at ground and at the boost level
alter rfqb 1T
alter vbl dc = 0
dc vwl 0 {vdd + write_margin.OVERDRIVE:.4f} 0.001
wrdata {name}_wl_ground.txt v(q) v(qb) v(vdd)
alter vbl dc = {boost:.5f}
dc vwl 0 {vdd + write_margin.OVERDRIVE:.4f} 0.001
wrdata {name}_wl_boost.txt v(q) v(qb) v(vdd)

* and at the write-margin testbench's level
alter vbl dc = {write_margin.NBL_LEVEL:.5f}
dc vwl 0 {vdd + write_margin.OVERDRIVE:.4f} 0.001
wrdata {name}_wl_nbl.txt v(q) v(qb) v(vdd)
.endc
.nodeset v(q)={{vdd}} v(qb)=0
.end
"""
    run(corner.folder, name, deck)
    folder = corner.folder
    try:
        q_forced, qb_answer = snm.read_wing(folder / f"{name}_qb_of_q.txt")
        qb_forced, q_answer = snm.read_wing(folder / f"{name}_q_of_qb.txt")
        read_margin = snm.snm(q_forced, qb_answer, qb_forced, q_answer)
        write = write_margin.word_line_margin(folder / f"{name}_wl_ground.txt")
        write_boost = write_margin.word_line_margin(folder / f"{name}_wl_boost.txt")
        write_nbl = write_margin.word_line_margin(folder / f"{name}_wl_nbl.txt")
    except (snm.CurveError, write_margin.SweepError) as exc:
        raise BenchError(f"{name}: {exc}") from exc
    return np.array([read_margin, write, write_boost, write_nbl])


# Transistor read: the read testbench's main-row toggle on the whole macro

def macro_body(text):
    """A macro testbench without its title and supply, for the preamble to go ahead of it."""
    body = text.split("\n", 1)[1]
    body, count = re.subn(r"^\.param vdd=1\.8\n", "", body, flags=re.M)
    if count != 1:
        raise BenchError("the macro testbench has no single .param vdd=1.8 to leave out")
    # the column comes extracted and the periphery from the preamble; the top level stays
    body = re.sub(r"^\.include spice/(column|wire_loads)\.spice\n", "", body, flags=re.M)
    body = body.replace(".include spice/ullvar.spice", f'.include "{ROOT / "spice" / "ullvar.spice"}"')
    if ".include spice/" in body:
        raise BenchError("the macro testbench's includes were not rewritten")
    return body


def transistor_read(corner):
    body = macro_body((ROOT / "bench" / "model_read.sp").read_text())
    deck = corner.preamble("Ullvar model: transistor read") + body
    return need(run(corner.folder, "read", deck), "access_ns")[0] * 1e-9


def main(transistors=True):
    try:
        corner = Corner(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as exc:
        raise BenchError(f"signoff's environment lacks {exc}") from exc
    vdd = corner.vdd

    # block testbenches
    timing = taps(corner)
    lines = column(corner)
    c_bl = lines["c_bl"]
    boost = -lines["kick_ratio"] * vdd
    bitcell = cell(corner, boost)
    sense = regeneration(corner, c_bl)
    sigma = threshold_sigmas(corner)
    nominal_offset = offset(corner, c_bl)
    sense_slopes = [(offset(corner, c_bl, device) - nominal_offset) / SHIFT for device in SENSE_DEVICES]
    offset_sigma = model.offset_sigma(np.repeat(sense_slopes, 2), np.repeat([sigma[d] for d in SENSE_DEVICES], 2))
    nominal_margins = margins(corner, boost)
    margin_slopes = np.array([(margins(corner, boost, device) - nominal_margins) / SHIFT for device in CELL_DEVICES])
    cell_sigmas = np.array([sigma[device] for device in CELL_DEVICES])

    # the model
    bitline = {"c_bitline": lines["c_bitline"], "c_sense": lines["c_sense"], "mux": model.mux_current(*mux(corner)),
               "voltage": bitcell["voltage"], "current": bitcell["current"], "leakage": bitcell["leakage"], "vdd": vdd,
               "gate_voltage": bitcell["gate_voltage"], "gate_current": bitcell["gate_current"]}
    access, split, failed = model.read_access(
        timing, bitline, {value: fit for value, (fit, _) in sense.items()},
        {value: out for value, (_, out) in sense.items()}, offset_sigma)
    split_slopes = split_sensitivities(timing, bitline, [read_cell(corner, device) for device in CELL_DEVICES])
    split_sigma = model.read_split_sigma(split_slopes, cell_sigmas)
    read_distance, _, read_fail = model.read_failure_probability(split, split_sigma, nominal_offset, offset_sigma)
    flips = {}
    for label, key, margin in (("write_ns", "write", nominal_margins[1]),
                               ("write_boost_ns", "write_boost", nominal_margins[2])):
        flip = model.write_time(bitcell["c_node"], *bitcell[key], vdd, bitcell["trip"])
        flips[label] = None if flip is None else model.write_from_word_line(timing["rise"], vdd, vdd - margin, flip)

    print(f"c_bl_ff = {1e15 * c_bl:.3f}")
    print(f"cell_ua = {1e6 * float(bitcell['current'][np.argmax(bitcell['voltage'])]):.3f}")
    print(f"boost_mv = {1000 * boost:.2f}")
    print(f"clock_to_word_line_ns = {1e9 * 0.5 * sum(timing['rise']):.4f}")
    print(f"clock_to_sae_ns = {1e9 * timing['sae']:.4f}")
    print(f"c_bitline_ff = {1e15 * lines['c_bitline']:.3f}")
    print(f"c_sense_ff = {1e15 * lines['c_sense']:.3f}")
    print(f"mux_ua = {1e6 * float(bitline['mux']((vdd, 0.0))):.3f}")
    print(f"split_mv = {1000 * split:.2f}")
    print(f"offset_mv = {1000 * offset_sigma:.3f}")
    print(f"split_sigmas = {split / offset_sigma:.2f}")
    print(f"offset_mean_mv = {1000 * nominal_offset:.3f}")
    for device, slope in zip(CELL_DEVICES, split_slopes):
        print(f"read_split_slope_{device.lower()} = {slope:.4f}")
    print(f"read_split_sigma_mv = {1000 * split_sigma:.2f}")
    print(f"read_margin_sigmas = {read_distance:.2f}")
    print(f"read_fail_log10 = {read_fail:.2f}")
    for label, figure in flips.items():
        if figure is None:
            print(f"model: {label}: the pull-up holds the node above the trip point", file=sys.stderr)
        else:
            print(f"{label} = {1e9 * figure:.4f}")
    for index, label in enumerate(("snm", "write_margin", "write_margin_boost", "write_margin_nbl")):
        spread = model.margin_sigma(margin_slopes[:, index], cell_sigmas)
        distance, _, log_macro = model.failure_probability(nominal_margins[index], spread)
        print(f"{label}_mv = {1000 * nominal_margins[index]:.2f}")
        print(f"{label}_sigma_mv = {1000 * spread:.2f}")
        print(f"{label}_sigmas = {distance:.2f}")
        print(f"{label}_fail_log10 = {log_macro:.2f}")

    if failed:
        raise BenchError(f"the model calls the read failed: a split of {1000 * split:.1f} mV at SAE is under "
                         f"{model.SENSE_SIGMAS:g} offset sigmas ({1000 * model.SENSE_SIGMAS * offset_sigma:.1f} mV)")
    print(f"access_ns = {1e9 * access:.4f}")

    # the transistors
    if transistors:
        transistor = transistor_read(corner)
        print(f"transistor_access_ns = {1e9 * transistor:.4f}")
        print(f"access_error_pct = {model.access_error_pct(access, transistor):.2f}")


if __name__ == "__main__":
    # --model-only leaves out the transistor read, for the model's supply sweep
    arguments = sys.argv[1:]
    if arguments not in ([], ["--model-only"]):
        print(f"usage: {sys.argv[0]} [--model-only]", file=sys.stderr)
        sys.exit(2)
    try:
        main(transistors=not arguments)
    except (BenchError, model.ModelError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
