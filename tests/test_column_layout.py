import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# Reads a built slice with klayout.db, which only PYTHON_EXE is sure to have.
PROBE = r"""
import json, sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("column")
dbu = layout.dbu

def placements(name):
    index = layout.cell(name).cell_index()
    found = []
    for instance in top.each_inst():
        if instance.cell_index == index:
            trans = instance.trans
            found.append({"x": trans.disp.x * dbu, "y": trans.disp.y * dbu,
                          "rot": trans.rot, "mirror": trans.is_mirror()})
    return sorted(found, key=lambda item: item["y"])

labels = []
for layer_info in layout.layer_infos():
    if (layer_info.layer, layer_info.datatype) not in ((68, 5), (69, 5), (71, 5)):
        continue
    index = layout.layer(layer_info)
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.append({"text": shape.text_string, "layer": layer_info.layer,
                           "x": shape.text_trans.disp.x * dbu, "y": shape.text_trans.disp.y * dbu})

cells = placements("bitcell")
pitch = 1360
bottom = round(min(item["y"] for item in cells if not item["mirror"]) / dbu)
array_top = bottom + pitch * len(cells)

# The array with both tap rows, on the layers below met2, must be its own image turned by
# 180 degrees about its centre when the row count is odd.
window = db.Box(0, bottom - 1100, 5070, array_top + 1100)
turn = db.Trans(db.Trans.R180, db.Vector(5070, bottom + array_top))
asymmetric = {}
for name, spec in (("diff", (65, 20)), ("tap", (65, 44)), ("psdm", (94, 20)), ("nsdm", (93, 44)),
                   ("poly", (66, 20)), ("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)),
                   ("met1", (68, 20))):
    region = db.Region(top.begin_shapes_rec(layout.layer(*spec))) & db.Region(window)
    asymmetric[name] = (region ^ region.transformed(turn)).area() * dbu * dbu

# BOOST's shapes on met1 and met2, traced from its label through li, mcon and via1
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
stack = ["li", "mcon", "met1", "via1", "met2"]
conductors = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in
              zip(stack, ((67, 20), (67, 44), (68, 20), (68, 44), (69, 20)))}
for name in stack:
    l2n.connect(conductors[name])
for lower, upper in zip(stack, stack[1:]):
    l2n.connect(conductors[lower], conductors[upper])
for name, spec in (("met1", (68, 5)), ("met2", (69, 5))):
    l2n.connect(conductors[name], l2n.make_text_layer(layout.layer(*spec), name + "_label"))
l2n.extract_netlist()
boost_net = l2n.netlist().circuit_by_name("column").net_by_name("BOOST")
boost = {}
for name in ("met1", "met2"):
    extent = l2n.shapes_of_net(boost_net, conductors[name], True).bbox() if boost_net else db.Box()
    boost[name] = None if extent.empty() else [extent.left * dbu, extent.bottom * dbu,
                                               extent.right * dbu, extent.top * dbu]

box = top.dbbox()
print(json.dumps({"cells": cells, "taps": placements("tap_row"), "labels": labels, "boost": boost,
                  "width": box.width(), "height": box.height(), "asymmetric": asymmetric}))
"""


@pytest.fixture(scope="module")
def slice_facts(tmp_path_factory):
    gds = tmp_path_factory.mktemp("column") / "column.gds"
    subprocess.run([PYTHON, str(ROOT / "layout" / "column.py"), str(gds)], check=True, cwd=ROOT)
    result = subprocess.run([PYTHON, "-c", PROBE, str(gds)], check=True, capture_output=True, text=True)
    return json.loads(result.stdout)


def word_lines(facts):
    return {label["text"]: label for label in facts["labels"]
            if label["layer"] == 68 and (label["text"].startswith("WL") or label["text"] == "SWL")}


def test_seventeen_rows_at_one_pitch(slice_facts):
    cells = slice_facts["cells"]
    assert len(cells) == 17
    assert all(cell["x"] == pytest.approx(0.0) for cell in cells)
    # an unmirrored row sits at its lower edge, a mirrored one at its upper edge
    lower_edges = [cell["y"] - (1.36 if cell["mirror"] else 0.0) for cell in cells]
    for below, above in zip(lower_edges, lower_edges[1:]):
        assert above - below == pytest.approx(1.36, abs=1e-6)


def test_rows_mirrored_in_pairs_spare_row_unmirrored(slice_facts):
    mirrored = [cell["mirror"] for cell in slice_facts["cells"]]
    assert mirrored == [row % 2 == 1 for row in range(17)]
    assert mirrored[-1] is False and mirrored[-2] is True


def test_word_line_labels_at_row_centres(slice_facts):
    labels = word_lines(slice_facts)
    assert sorted(labels) == sorted([f"WL{row}" for row in range(16)] + ["SWL"])
    bottom = slice_facts["cells"][0]["y"]
    for row in range(16):
        assert labels[f"WL{row}"]["y"] == pytest.approx(bottom + 1.36 * row + 0.68, abs=1e-6)
    assert labels["SWL"]["y"] == pytest.approx(bottom + 1.36 * 16 + 0.68, abs=1e-6)
    assert labels["SWL"]["y"] - labels["WL15"]["y"] == pytest.approx(1.36, abs=1e-6)


def test_top_tap_row_turned_to_face_the_spare_row(slice_facts):
    bottom_tap, top_tap = slice_facts["taps"]
    array_bottom = slice_facts["cells"][0]["y"]
    assert (bottom_tap["y"], bottom_tap["rot"], bottom_tap["mirror"]) == (pytest.approx(array_bottom), 0, False)
    assert top_tap["y"] == pytest.approx(array_bottom + 17 * 1.36, abs=1e-6)
    assert top_tap["x"] == pytest.approx(5.07) and top_tap["rot"] == 2 and not top_tap["mirror"]


def test_array_and_taps_point_symmetric(slice_facts):
    for layer, area in slice_facts["asymmetric"].items():
        assert area == pytest.approx(0.0, abs=1e-9), layer


def test_precharge_moved_up_with_the_row(slice_facts):
    labels = {label["text"]: label for label in slice_facts["labels"]}
    assert labels["PRE_N"]["y"] - labels["SWL"]["y"] == pytest.approx(0.68 + 1.25 + 0.625, abs=1e-6)


def test_slice_height_still_set_by_the_capacitors(slice_facts):
    assert slice_facts["width"] == pytest.approx(5.07, abs=1e-6)
    assert slice_facts["height"] == pytest.approx(91.04, abs=1e-6)
    assert slice_facts["width"] * slice_facts["height"] == pytest.approx(461.57, abs=0.01)


# Abutted slices take BOOST0 and BOOST1 in turn, so a BOOST shape at a slice edge would join them.
def test_boost_met1_keeps_the_spacing_to_both_slice_edges(slice_facts):
    left, _, right, _ = slice_facts["boost"]["met1"]
    assert left >= 0.14 - 1e-6
    assert right <= slice_facts["width"] - 0.14 + 1e-6


def test_boost_enters_on_met2_from_the_bottom_edge(slice_facts):
    pins = [label for label in slice_facts["labels"] if label["text"] == "BOOST"]
    assert [pin["layer"] for pin in pins] == [69]
    left, bottom, right, _ = slice_facts["boost"]["met2"]
    assert bottom == pytest.approx(0.0, abs=1e-6)
    assert left <= pins[0]["x"] <= right
    assert pins[0]["y"] < 0.2


def test_unwritable_output_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "column.py"), str(blocker / "column.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
