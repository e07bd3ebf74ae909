import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 20.0


def parameter(path, name):
    match = re.search(rf"parameter\s+(?:real|int)\s+{name}\s*=\s*([\d.]+)", (ROOT / path).read_text())
    assert match, f"{path}: no parameter {name}"
    return float(match.group(1))


def test_sequencer_latency_is_the_model_access_rounded_up_to_cycles():
    access = parameter("tb/ullvar_behav.sv", "ACCESS_NS")
    latency = parameter("rtl/march.sv", "READ_LATENCY")
    assert 0 < access < PERIOD_NS * 4
    assert latency == math.ceil(access / PERIOD_NS)
