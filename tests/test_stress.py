import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "stress")
SCRIPT = os.path.join(ROOT, "benches", "stress.py")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from generated import generated_cases  # noqa: E402

RAW = generated_cases("stress")


def run(netlist, raw):
    result = subprocess.run(
        [sys.executable, SCRIPT, "--netlist", os.path.join(CASES, netlist), "--raw", os.path.join(RAW, raw)],
        capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


@pytest.mark.parametrize("raw", ["sine.raw", "sine_binary.raw"])
def test_known_sine(raw):
    code, figures, text = run("pump.sp", raw)
    assert code == 0, text
    assert figures["vmax_nmos_v"] == pytest.approx(2.1, abs=1e-3)
    assert figures["vmax_stage2_v"] == pytest.approx(2.1, abs=1e-3)
    assert figures["vmax_stack_v"] == pytest.approx(3.5, abs=1e-3)
    assert figures["vmax_v"] == pytest.approx(3.5, abs=1e-3)
    assert "xdut.xdischarge.xm1" in text


def test_forward_bias_of_nmos_junctions():
    # the stage-2 nmos source swings to -0.9 V under its body at 1.2 V
    code, figures, text = run("pump.sp", "sine.raw")
    assert code == 0, text
    assert figures["vfwd_stage2_v"] == pytest.approx(2.1, abs=1e-3)
    assert figures["vfwd_stage1_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vfwd_v"] == pytest.approx(2.1, abs=1e-3)


def test_forward_bias_of_pmos_junctions():
    # a pmos source above its NWell is forward, an nmos at zero bias is not
    code, figures, text = run("pump.sp", "forward.raw")
    assert code == 0, text
    assert figures["vfwd_stage1_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["vfwd_stage2_v"] == pytest.approx(0.0, abs=1e-6)


def test_reverse_bias_is_not_forward():
    # body 1.1 V above the nmos drain and source is forward for an nmos
    code, figures, text = run("pump.sp", "negative.raw")
    assert code == 0, text
    assert figures["vfwd_stage2_v"] == pytest.approx(1.1, abs=1e-3)


def test_port_order_is_kept():
    # vdd and vout differ by 2.8 V, so a swapped port shows on the pmos
    code, figures, text = run("pump.sp", "sine.raw")
    assert code == 0, text
    assert figures["vmax_pmos_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vmax_stage1_v"] == pytest.approx(0.0, abs=1e-6)


def test_negative_difference():
    code, figures, text = run("pump.sp", "negative.raw")
    assert code == 0, text
    assert figures["vmax_nmos_v"] == pytest.approx(1.1, abs=1e-3)


@pytest.mark.parametrize("netlist", ["pump.sp", "pump_reversed.sp"])
def test_worst_in_either_order(netlist):
    code, figures, text = run(netlist, "sine.raw")
    assert code == 0, text
    assert figures["vmax_v"] == pytest.approx(3.5, abs=1e-3)
    assert figures["vmax_stage2_v"] == pytest.approx(2.1, abs=1e-3)
    assert "worst device xdut.xdischarge.xm1" in text


@pytest.mark.parametrize("netlist, raw", [
    ("pump.sp", "garbled.raw"),
    ("pump.sp", "short_binary.raw"),
    ("pump.sp", "absent.raw"),
    ("pump_unsaved.sp", "sine.raw"),
    ("absent.sp", "sine.raw"),
])
def test_bad_input_fails(netlist, raw):
    code, figures, text = run(netlist, raw)
    assert code != 0
    assert "vmax_v" not in figures


def test_extracted_core_is_grouped_by_its_nets():
    # renumbered devices: the nmos with drain and source swapped, an auxiliary pmos on cb2
    code, figures, text = run("pump_extracted.sp", "sine.raw")
    assert code == 0, text
    assert figures["vmax_nmos_v"] == pytest.approx(2.1, abs=1e-3)
    assert figures["vmax_aux_v"] == pytest.approx(4.9, abs=1e-3)
    assert figures["vmax_stage2_v"] == pytest.approx(4.9, abs=1e-3)
    assert "vmax_pmos_v" not in figures
    assert "worst device xdut.xpump.xcore.x1" in text


def test_extracted_device_without_stage_nets_fails():
    code, figures, text = run("pump_unclassified.sp", "sine.raw")
    assert code != 0
    assert "fits no device group" in text
