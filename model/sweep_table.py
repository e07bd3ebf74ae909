#!/usr/bin/env python3
"""Tables of the model's supply sweep: access and write time by corner and supply, and the
margins in sigmas with the macro's failure probability.

Usage: python3 model/sweep_table.py build/model_sweep/spec/model_sweep
Reads the command.log of every run folder (named like ss_cold_vdd_1.4). A run that printed
no access time is shown as 'failed' with the model's reason, never as a number.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

RUN = re.compile(r"^(?P<corner>.+)_vdd_(?P<vdd>[\d.]+)$")
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)$", re.M)
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
COLUMNS = [("access_ns", "access (ns)"), ("write_ns", "write (ns)"), ("write_boost_ns", "write, boost (ns)"),
           ("split_mv", "split (mV)"), ("offset_mv", "offset (mV)"),
           ("snm_sigmas", "SNM (sigmas)"), ("write_margin_sigmas", "write margin (sigmas)"),
           ("write_margin_boost_sigmas", "with boost (sigmas)"),
           ("write_margin_nbl_sigmas", "bitline at -120 mV (sigmas)"),
           ("read_split_sigma_mv", "split sigma, read cell (mV)"), ("read_margin_sigmas", "read margin (sigmas)"),
           ("snm_fail_log10", "log10 P(SNM < 0), 256 cells"),
           ("write_margin_fail_log10", "log10 P(no write), 256 cells"),
           ("read_fail_log10", "log10 P(read fails), 256 cells")]


def read_runs(folder):
    runs = defaultdict(dict)
    for run in sorted(Path(folder).iterdir()):
        match = RUN.match(run.name)
        if not run.is_dir() or not match:
            continue
        log = run / "command.log"
        if not log.exists():
            raise ValueError(f"{run}: no command.log")
        text = log.read_text(errors="replace")
        figures = {name: value for name, value in FIGURE.findall(text)}
        if "access_ns" not in figures:
            reason = [line for line in text.splitlines() if line.startswith("model:")]
            figures["failed"] = reason[-1] if reason else "no access time and no reason printed"
        runs[match["corner"]][float(match["vdd"])] = figures
    if not runs:
        raise ValueError(f"{folder}: no model runs")
    return runs


def tables(runs):
    lines = []
    corners = [corner for corner in CORNERS if corner in runs] + sorted(set(runs) - set(CORNERS))
    for key, title in COLUMNS:
        supplies = sorted({vdd for corner in corners for vdd in runs[corner]})
        lines.append(f"{title}")
        lines.append("corner    " + "".join(f"{vdd:>9.2f}" for vdd in supplies))
        for corner in corners:
            cells = []
            for vdd in supplies:
                figures = runs[corner].get(vdd)
                if figures is None:
                    cells.append(f"{'-':>9}")
                elif key in figures:
                    cells.append(f"{float(figures[key]):>9.3g}")
                else:
                    cells.append(f"{'failed':>9}")
            lines.append(f"{corner:<10}" + "".join(cells))
        lines.append("")
    for corner in corners:
        for vdd, figures in sorted(runs[corner].items()):
            if "failed" in figures:
                lines.append(f"{corner} {vdd:.2f} V: {figures['failed']}")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        print(tables(read_runs(sys.argv[1])))
    except (OSError, ValueError) as exc:
        print(f"sweep_table: {exc}", file=sys.stderr)
        sys.exit(1)
