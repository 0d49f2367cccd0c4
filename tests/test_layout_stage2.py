"""The drawn second stage against its netlist."""

import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from kit import devices  # noqa: E402

KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p", "sky130_fd_pr__pfet_01v8_lvt": "plvt"}


def netlist_sizes(path, name):
    """Counter of (kind, W, L) over the devices of one subcircuit."""
    found = Counter()
    for nets, model, values in devices(path, name).values():
        kind = "res" if model.endswith("res_high_po") else "mim" if "cap_mim" in model else KINDS[model]
        found[kind, values["w"], values["l"]] += 1
    return found


def drawn_sizes(layout, cell):
    """Counter of (kind, W, L) over the gates, poly resistor bodies and MIM plates of a cell."""
    def region(number, datatype):
        return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()

    diff, poly, nwell, lvtn = region(65, 20), region(66, 20), region(64, 20), region(125, 44)
    contacts = diff - poly
    found = Counter()
    for gate in (diff & poly).each():
        box = gate.bbox()
        beside = db.Region(db.Box(box.left - 10, box.bottom, box.left, box.top)) & contacts
        length, width = (box.width(), box.height()) if not beside.is_empty() else (box.height(), box.width())
        kind = "n" if (nwell & db.Region(box)).is_empty() else "p"
        if not (lvtn & db.Region(box)).is_empty():
            kind += "lvt"
        found[kind, width / 1000, length / 1000] += 1
    for body in region(66, 13).each():
        box = body.bbox()
        found["res", min(box.width(), box.height()) / 1000, max(box.width(), box.height()) / 1000] += 1
    for plate in region(89, 44).each():
        box = plate.bbox()
        found["mim", box.width() / 1000, box.height() / 1000] += 1
    return found


def drawn(script, folder):
    output = folder / (Path(script).stem + ".gds")
    subprocess.run([sys.executable, str(ROOT / script), str(output)], check=True, cwd=ROOT, capture_output=True)
    layout = db.Layout()
    layout.read(str(output))
    return layout


@pytest.fixture(scope="module")
def stage2(tmp_path_factory):
    return drawn("layout/ew_stage2.py", tmp_path_factory.mktemp("stage2"))


def test_stage2_sizes_match_netlist(stage2):
    cell = stage2.cell("ew_stage2")
    assert drawn_sizes(stage2, cell) == netlist_sizes(ROOT / "spice" / "ew_stage2.spice", "ew_stage2")


def test_stage2_ports_at_left_edge(stage2):
    cell = stage2.cell("ew_stage2")
    texts = {text.string: text.x for text in db.Texts(cell.shapes(stage2.layer(68, 5))).each()}
    assert set(texts) == {"VDD", "VSS", "IN", "VBP", "CMP"}
    assert all(x <= 500 for x in texts.values())
