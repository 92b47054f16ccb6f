import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "plots")
sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import plots  # noqa: E402
from stress import read_raw  # noqa: E402
from generated import generated_cases  # noqa: E402

RAW = generated_cases("plots")

STRESS = ["vmax_v", "vmax_nmos_v", "vmax_pmos_v", "vmax_aux_v", "vmax_stack_v"]
REGULATION = ["vout_avg_v", "vout_min_v", "vout_max_v", "ripple_mv"]


def case(name):
    return plots.read_text(os.path.join(CASES, name))


def test_stress_figures_known():
    figures = plots.read_figures(case("stress_post.log"), STRESS)
    assert figures == {"vmax_v": 1.4012, "vmax_nmos_v": 1.4012, "vmax_pmos_v": 1.2345,
                       "vmax_aux_v": 1.1023, "vmax_stack_v": 1.3210}


def test_stress_stage_not_taken_for_group():
    figures = plots.read_figures(case("stress_post.log"), ["vmax_stage4_v", "vmax_pmos_v"])
    assert figures["vmax_stage4_v"] == 1.3
    assert figures["vmax_pmos_v"] == 1.2345


@pytest.mark.parametrize("name, message", [
    ("stress_garbled.log", "garbled"),
    ("stress_missing.log", "vmax_stack_v"),
    ("stress_failed.log", "not printed"),
])
def test_stress_log_bad(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_figures(case(name), STRESS)


def test_missing_log():
    with pytest.raises(plots.PlotError, match="cannot read"):
        case("no_such.log")


def test_regulation_figures_from_meas_and_print():
    figures = plots.read_figures(case("regulation_run.log"), REGULATION)
    assert figures["vout_avg_v"] == pytest.approx(4.01367, abs=1e-5)
    assert figures["vout_max_v"] == pytest.approx(4.04213, abs=1e-5)
    assert figures["ripple_mv"] == pytest.approx(57.01)


def test_regulation_conflicting_prints():
    with pytest.raises(plots.PlotError, match="printed twice"):
        plots.read_figures(case("regulation_conflict.log"), REGULATION)


def test_regulation_nan():
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.read_figures(case("regulation_nan.log"), REGULATION)


def test_run_record():
    commit, command, status = plots.read_stamp(case("finished.run"))
    assert commit == "887fa5d"
    assert command == "signoff sim signoff/lunboost.toml regulation --corner tt -j 2"
    assert status == 0
    text = plots.caption(commit, command, status)
    assert "887fa5d" in text and "drawn blocks extracted" in text and "exited" not in text
    assert "schematic netlists" in plots.caption(commit, command + " --schematic", 0)
    assert "exited with 1" in plots.caption(commit, command, 1)


def test_run_folder_of_a_sign_off_run(monkeypatch):
    monkeypatch.setattr(plots, "SIGNOFF_RUN", "run")
    assert plots.run_folder("stress", "slow") == os.path.join("run", "spec", "stress", "slow_vdd_1.32")
    assert plots.run_folder("rise", "fast") == os.path.join("run", "spec", "rise", "fast")
    monkeypatch.setattr(plots, "SIGNOFF_RUN", None)
    assert plots.run_folder("rise", "fast").endswith(os.path.join("lunboost.sim.rise", "spec", "rise", "fast"))


def test_run_record_unfinished():
    with pytest.raises(plots.PlotError, match="did not finish"):
        plots.read_stamp(case("unfinished.run"))


def test_plate_voltages_known():
    figures = plots.plate_voltages(read_raw(os.path.join(RAW, "plates.raw")))

    # pumping capacitors hold their stage input, A higher in stage 2 and B in stage 4
    expected = {1: 1.2, 2: 2.4, 3: 3.0, 4: 4.1, 5: 4.8}
    for stage, volts in expected.items():
        assert figures[f"plate_pump{stage}_v"] == pytest.approx(volts, abs=1e-9)
    assert figures["plate_pump_v"] == pytest.approx(4.8, abs=1e-9)

    # Cs top plates sit at their stage output, CA higher in stage 1 and CB in stage 3
    expected = {1: 2.17, 2: 3.0, 3: 3.95, 4: 4.8, 5: 5.7}
    for stage, volts in expected.items():
        assert figures[f"plate_aux{stage}_v"] == pytest.approx(volts, abs=1e-9)
    assert figures["plate_aux_v"] == pytest.approx(5.7, abs=1e-9)


def test_plate_voltages_missing_phase():
    with pytest.raises(plots.PlotError, match="xdut.xpump.db"):
        plots.plate_voltages(read_raw(os.path.join(RAW, "plates_no_phase.raw")))
