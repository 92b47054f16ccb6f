import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rule_check.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

LAYER = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
         "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def run(path):
    result = subprocess.run([PYTHON, SCRIPT, path], capture_output=True, text=True, check=False)
    counts = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            rule, count = line.split(" = ")
            counts[rule] = int(count)
    return result.returncode, counts, result.stdout + result.stderr


def two_lines(layer, width, length, space, run_length, other_width=0.2):
    # a line of the given width and, beside it, a thinner one whose parallel run is run_length
    return [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + other_width, run_length)]


@pytest.mark.parametrize("layer, rule, width, space, run_length, count", [
    ("Metal2", "M2.e", 0.50, 0.22, 3.0, 1),
    ("Metal2", "M2.e", 0.50, 0.25, 3.0, 0),
    ("Metal2", "M2.e", 0.39, 0.22, 3.0, 0),
    ("Metal2", "M2.e", 0.50, 0.22, 1.0, 0),
    ("Metal2", "M2.e", 0.50, 0.22, 1.2, 1),
    ("Metal1", "M1.e", 0.31, 0.20, 2.0, 1),
    ("Metal1", "M1.e", 0.30, 0.20, 2.0, 0),
    ("Metal3", "M3.f", 12.0, 0.50, 12.0, 1),
    ("Metal3", "M3.f", 12.0, 0.60, 12.0, 0),
    ("Metal3", "M3.f", 12.0, 0.50, 9.0, 0),
    ("TopMetal2", "TM2.bR", 6.0, 4.0, 60.0, 1),
    ("TopMetal2", "TM2.bR", 6.0, 4.0, 40.0, 0),
])
def test_wide_line_space(tmp_path, layer, rule, width, space, run_length, count):
    other = 2.0 if layer == "TopMetal2" else 0.2
    path = write(tmp_path / "case.gds", two_lines(layer, width, 80.0, space, run_length, other))
    code, counts, text = run(path)
    assert counts[rule] == count, text
    assert code == (1 if count else 0), text
    assert sum(counts.values()) == count, text


def test_wide_line_on_either_side(tmp_path):
    # the wide line drawn second, to the right of the narrow one
    path = write(tmp_path / "case.gds", [("Metal2", 0, 0, 0.2, 3.0), ("Metal2", 0.42, 0, 0.92, 10.0)])
    code, counts, text = run(path)
    assert counts["M2.e"] == 1 and code == 1, text


@pytest.mark.parametrize("boxes, count", [
    ([("Activ", 0, 0, 1, 1), ("Activ", 25, 0, 26, 1), ("pSD", 25, 0, 26, 1)], 1),
    ([("Activ", 0, 0, 1, 1), ("Activ", 15, 0, 16, 1), ("pSD", 15, 0, 16, 1)], 0),
    # 20.5 um along the diagonal: within 20 um in x and in y, so a square reach would pass it
    ([("Activ", 0, 0, 1, 1), ("Activ", 15.5, 15.5, 16.5, 16.5), ("pSD", 15.5, 15.5, 16.5, 16.5)], 1),
    # N+ in an NWell is a well tap
    ([("Activ", 0, 0, 1, 1), ("NWell", -1, -1, 2, 2), ("Activ", 25, 0, 26, 1), ("pSD", 25, 0, 26, 1)], 0),
    # N+ in an isolated PWell is not tied by a substrate tie outside it
    ([("Activ", 0, 0, 1, 1), ("nBuLay", -3, -3, 4, 4), ("Activ", 6, 0, 7, 1), ("pSD", 6, 0, 7, 1)], 1),
    ([("Activ", 0, 0, 1, 1), ("nBuLay", -3, -3, 4, 4), ("Activ", 2, 0, 3, 1), ("pSD", 2, 0, 3, 1)], 0),
])
def test_tie_reach(tmp_path, boxes, count):
    code, counts, text = run(write(tmp_path / "case.gds", boxes))
    assert counts["LU.b"] == count, text
    assert code == (1 if count else 0), text


def test_missing_file_fails(tmp_path):
    code, counts, text = run(str(tmp_path / "absent.gds"))
    assert code == 2 and not counts, text
    assert "no such file" in text


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file")
    code, counts, text = run(str(path))
    assert code == 2 and not counts, text


def test_empty_cell_fails(tmp_path):
    code, counts, text = run(write(tmp_path / "empty.gds", []))
    assert code == 2 and not counts, text
