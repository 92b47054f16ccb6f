import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "regulation.sp")


def edge_block():
    text = open(DECK).read()
    start = text.index("* phase edges at the core")
    return text[start:text.index("rusage", start)]


def run(tmp_path, phases):
    """Phases as {name: (rise_ns, fall_ns)} on a 1 V rail, 50 ns period, inside xdut.xpump."""
    lines = ["edge measurement on known ramps", ".subckt pump", "vrail vrail 0 1"]
    for slot, (name, (rise, fall)) in enumerate(phases.items()):
        lines.append(f"v{name} {name} 0 pulse(0 1 {10 * slot}n {rise}n {fall}n 20n 50n)")
    lines += [".ends", ".subckt top", "xpump pump", ".ends", "xdut top", ".control", "tran 0.01n 5u"]
    lines += [edge_block(), ".endc", ".end"]
    deck = tmp_path / "edges.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, check=False)
    figures = dict(re.findall(r"^(\w+_ns) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result.stdout + result.stderr


# 10 to 90% of a linear ramp takes 0.8 of its length
def test_main_slower_than_auxiliary(tmp_path):
    figures, text = run(tmp_path, {"da": (2.5, 3), "db": (2, 3.5), "dc": (1.5, 4), "dd": (1, 2.2)})
    assert figures["main_edge_min_ns"] == pytest.approx(1.6, abs=0.02), text
    assert figures["main_edge_max_ns"] == pytest.approx(2.8, abs=0.02)
    assert figures["aux_edge_min_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["aux_edge_max_ns"] == pytest.approx(3.2, abs=0.02)
    assert figures["edge_min_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["edge_max_ns"] == pytest.approx(3.2, abs=0.02)


def test_main_spread_wider_than_auxiliary(tmp_path):
    figures, text = run(tmp_path, {"da": (1, 4), "db": (2, 3.5), "dc": (2.5, 3), "dd": (2, 2.2)})
    assert figures["main_edge_min_ns"] == pytest.approx(0.8, abs=0.02), text
    assert figures["main_edge_max_ns"] == pytest.approx(3.2, abs=0.02)
    assert figures["aux_edge_min_ns"] == pytest.approx(1.6, abs=0.02)
    assert figures["aux_edge_max_ns"] == pytest.approx(2.4, abs=0.02)
    assert figures["edge_min_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["edge_max_ns"] == pytest.approx(3.2, abs=0.02)


def test_missing_phase_is_an_error(tmp_path):
    figures, text = run(tmp_path, {"da": (2.5, 3), "db": (2, 3.5), "dc": (1.5, 4)})
    assert "no such vector" in text
