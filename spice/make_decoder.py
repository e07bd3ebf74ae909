#!/usr/bin/env python3
"""Types out spice/predecoder.spice, spice/row_decoder.spice and spice/spare_row.spice from the sizes below."""
import sys
from pathlib import Path

WL_RISE_TT = "about 70 ps"
ARGS = sys.argv[1:]
OUT = Path(ARGS[0]) if ARGS else Path(__file__).resolve().parent

# widths in um, all L = 0.15
SIZE = {
    # PA group: NAND2 then line driver
    "pa_nand_n": 1.0, "pa_nand_p": 0.84, "pa_inv_p": 3.0, "pa_inv_n": 1.5,
    # PB group: static A[4:3] decode, NAND2 with WLE, then line driver
    "pb_dec_n": 0.42, "pb_dec_p": 0.42, "pb_dec_inv_n": 0.84, "pb_dec_inv_p": 1.26,
    "pb_nand_n": 2.0, "pb_stack_n": 4.0, "pb_nand_pe": 2.0, "pb_nand_p": 0.42, "pb_inv_p": 6.0, "pb_inv_n": 1.7,
    # row: NAND2 then word-line driver
    "row_nand_n": 2.0, "row_nand_pb": 2.5, "row_nand_p": 0.42, "wl_p": 6.0, "wl_n": 1.7,
    # PMOS that are off in standby get a longer channel
    "l_pa_nand": 0.18, "l_pa_inv": 0.18, "l_pb_dec": 0.18, "l_pb_inv": 0.18, "l_wl": 0.18,
}
SIZE.update({k: float(v) for k, v in (a.split("=") for a in ARGS[1:])})


def fet(name, kind, d, g, s, w, l=0.15):
    body = "VSS" if kind == "n" else "VDD"
    area = 0.29 * w
    perim = 2 * (w + 0.29)
    line = (f"X{name} {d} {g} {s} {body} sky130_fd_pr__{kind}fet_01v8 w={w:g} l={l:g} "
            f"ad={area:.4g} as={area:.4g} pd={perim:.4g} ps={perim:.4g}")
    return [line]


def nmos(*a, **k):
    return fet(a[0], "n", *a[1:], **k)


def pmos(*a, **k):
    return fet(a[0], "p", *a[1:], **k)


def and3_gate(name, decode=True):
    """The A[4:3] predecoder gate: the static decode, then the NAND with WLE and MISS and its
    line driver. The spare row's copy has no decode: the compare's EQL and EQH take the places of
    the decoded address and MISS."""
    s = SIZE
    if decode:
        L = [f".subckt {name} E A B MISS Y VDD VSS", ""]
        L += ["* A[4:3] decoded ahead of WLE, minimum: the address settles while WLE is low"]
        L += nmos("NDA", "AB_N", "A", "XD", s["pb_dec_n"])
        L += nmos("NDB", "XD", "B", "VSS", s["pb_dec_n"])
        L += pmos("PDA", "AB_N", "A", "VDD", s["pb_dec_p"], s["l_pb_dec"])
        L += pmos("PDB", "AB_N", "B", "VDD", s["pb_dec_p"], s["l_pb_dec"])
        L += ["", f"* {s['pb_dec_inv_n']:g}/{s['pb_dec_inv_p']:g} um: the stack's {s['pb_stack_n']:g} um gate"]
        L += nmos("NDI", "AB", "AB_N", "VSS", s["pb_dec_inv_n"])
        L += pmos("PDI", "AB", "AB_N", "VDD", s["pb_dec_inv_p"], s["l_pb_dec"])
    else:
        L = [f".subckt {name} E AB MISS Y VDD VSS", ""]
    L += ["", f"* NAND3 stack into the {s['pb_inv_p'] + s['pb_inv_n']:g} um line driver: WLE on top at "
          f"{s['pb_nand_n']:g} um, next to the output,",
          f"* the decoded address and MISS below it at {s['pb_stack_n']:g} um, so that the stack pulls down as",
          "* hard as two of 2 um and a short read window still swings fully at ff, 1.40 V, 125 C.",
          "* MISS is low on a repair match and holds the addressed row closed."]
    L += nmos("NE", "N", "E", "X1", s["pb_nand_n"])
    L += nmos("NA", "X1", "AB", "X2", s["pb_stack_n"])
    L += nmos("NM", "X2", "MISS", "VSS", s["pb_stack_n"])
    L += ["", f"* {s['pb_nand_pe']:g} um: pulls up alone when WLE falls and the row closes"]
    L += pmos("PE", "N", "E", "VDD", s["pb_nand_pe"])
    L += ["", "* minimum: the address and MISS only switch while WLE is low"]
    L += pmos("PA", "N", "AB", "VDD", s["pb_nand_p"])
    L += pmos("PM", "N", "MISS", "VDD", s["pb_nand_p"])
    L += ["", f"* line driver, {s['pb_inv_p']:g}/{s['pb_inv_n']:g} um: 4 postdecoder gates and 20 fF of wire on the WLE path"]
    L += pmos("PY", "Y", "N", "VDD", s["pb_inv_p"], s["l_pb_inv"])
    L += nmos("NY", "Y", "N", "VSS", s["pb_inv_n"])
    L += ["", f".ends {name}", ""]
    return L


def predecoder():
    s = SIZE
    L = ["* Ullvar row predecoder", ""]

    L += [".subckt predecoder_and2 A B Y VDD VSS", ""]
    L += ["* NAND2, small: it only drives the line driver, and PA is static"]
    L += nmos("NA", "N", "A", "X", s["pa_nand_n"])
    L += nmos("NB", "X", "B", "VSS", s["pa_nand_n"])
    L += ["* L = 0.18 on every PMOS that is off in standby. At L = 0.15 the kit's pfet",
          "* leaks 130 to 190 nA/um at ff, 1.98 V, 125 C, against about 12 nA/um at 0.18."]
    L += pmos("PA", "N", "A", "VDD", s["pa_nand_p"], s["l_pa_nand"])
    L += pmos("PB", "N", "B", "VDD", s["pa_nand_p"], s["l_pa_nand"])
    L += ["", f"* line driver, {s['pa_inv_p']:g}/{s['pa_inv_n']:g} um: 4 postdecoder gates and 20 fF of wire,",
          "* settled 0.45 ns after the address at ss, well ahead of WLE"]
    L += pmos("PY", "Y", "N", "VDD", s["pa_inv_p"], s["l_pa_inv"])
    L += nmos("NY", "Y", "N", "VSS", s["pa_inv_n"])
    L += ["", ".ends predecoder_and2", ""]

    L += and3_gate("predecoder_and3")

    L += [".subckt predecoder RA1 RA1_N RA2 RA2_N RA3 RA3_N RA4 RA4_N WLE MISS0 MISS1 MISS2 MISS3 "
          "PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS", ""]
    L += ["* A[2:1]"]
    for k in range(4):
        a1 = "RA1" if k & 1 else "RA1_N"
        a2 = "RA2" if k & 2 else "RA2_N"
        L += [f"XPA{k} {a1} {a2} PA{k} VDD VSS predecoder_and2"]
    L += ["", "* A[4:3] gated by WLE, so every word line is low between accesses, and by the group's MISS"]
    for k in range(4):
        a3 = "RA3" if k & 1 else "RA3_N"
        a4 = "RA4" if k & 2 else "RA4_N"
        L += [f"XPB{k} WLE {a3} {a4} MISS{k} PB{k} VDD VSS predecoder_and3"]
    L += ["", ".ends predecoder"]
    return "\n".join(L) + "\n"


def row_gate(name, driver=True):
    """A row's NAND2 and word-line driver. Without the driver it is the gate load alone, which
    the spare row's predecode line carries in place of the three rows it lacks."""
    s = SIZE
    L = [f".subckt {name} PA PB {'WL' if driver else 'N'} VDD VSS", ""]
    L += [f"* NAND2 stack, {s['row_nand_n']:g} um, into the {s['wl_p'] + s['wl_n']:g} um driver. "
          "PB arrives last, so it sits on top."]
    L += nmos("NB", "N", "PB", "X", s["row_nand_n"])
    L += nmos("NA", "X", "PA", "VSS", s["row_nand_n"])
    L += ["", f"* {s['row_nand_pb']:g} um: pulls up alone when PB falls and the row closes"]
    L += pmos("PB", "N", "PB", "VDD", s["row_nand_pb"])
    L += ["", "* minimum: PA only switches while PB is low"]
    L += pmos("PA", "N", "PA", "VDD", s["row_nand_p"])
    if driver:
        L += ["", f"* word-line driver, {s['wl_p']:g}/{s['wl_n']:g} um: 32 pass gates and 10 fF rise in {WL_RISE_TT} at tt.",
              "* The PMOS is off in standby, so it gets L = 0.18 (about 12 nA/um at ff, 125 C)."]
        L += pmos("PW", "WL", "N", "VDD", s["wl_p"], s["l_wl"])
        L += nmos("NW", "WL", "N", "VSS", s["wl_n"])
    L += ["", f".ends {name}", ""]
    return L


def row_decoder():
    L = ["* Ullvar row decoder and word-line drivers", ""]
    L += row_gate("row_decoder_row")
    ports = " ".join([f"PA{k}" for k in range(4)] + [f"PB{k}" for k in range(4)]
                     + [f"WL{r}" for r in range(16)])
    L += [f".subckt row_decoder {ports} VDD VSS", ""]
    for r in range(16):
        L += [f"XROW{r} PA{r % 4} PB{r // 4} WL{r} VDD VSS row_decoder_row"]
    L += ["", ".ends row_decoder"]
    return "\n".join(L) + "\n"


def spare_row():
    L = ["* Ullvar spare row's word-line path", ""]
    L += and3_gate("spare_row_predecode", decode=False)
    L += row_gate("spare_row_gate")
    L += row_gate("spare_row_load", driver=False)
    L += [".subckt spare_row WLE EQL EQH SWL VDD VSS", ""]
    L += ["* The same two levels as a main row, sized from the same table and loaded alike,",
          "* so the spare word line opens and closes with a main row's delay from WLE and",
          "* a write of the spare row keeps the kick's assist and release."]
    L += ["XPREDECODE WLE EQL EQH SPB VDD VSS spare_row_predecode"]
    L += ["XROW VDD SPB SWL VDD VSS spare_row_gate"]
    L += ["", "* the other three rows of a predecode line, as gate load only"]
    for k in range(1, 4):
        L += [f"XLOAD{k} VSS SPB LOAD{k} VDD VSS spare_row_load"]
    L += ["", "* predecode wire, as for PB in the periphery's wire loads"]
    L += ["CSPB SPB VSS 5f"]
    L += ["", ".ends spare_row"]
    return "\n".join(L) + "\n"


OUT.mkdir(parents=True, exist_ok=True)
for name, text in (("predecoder", predecoder()), ("row_decoder", row_decoder()), ("spare_row", spare_row())):
    first, rest = text.split("\n", 1)
    text = f"{first}\n* Generated by spice/make_decoder.py from its size table; edit that script.\n{rest}"
    (OUT / f"{name}.spice").write_text(text)
