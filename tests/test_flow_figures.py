import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")

spec = importlib.util.spec_from_file_location("figures", os.path.join(ROOT, "flow", "figures.py"))
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

# sta_*.rpt and route.log come from a run of flow/run_flow.sh, drc_first_pass.rpt from a
# detailed route of the same run stopped after its first pass (25 violations)
# power_regulation.rpt and power_idle.rpt come from a later run, power_truncated.rpt is the first
# cut short in its power table, power_wrong_scope.rpt is the same window with a power session
# that read the VCD under the pump model's scope, and power_sdf_error.rpt is from a run whose SDF
# header Icarus could not read


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_folder(tmp_path, slow=None, fast=None, drc="", route=None, antenna="", typical=None,
               regulation=None, idle=None):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir(parents=True)
    logs.mkdir()
    (reports / "lunboost_sta_slow.rpt").write_text(case("sta_slow.rpt") if slow is None else slow)
    (reports / "lunboost_sta_fast.rpt").write_text(case("sta_fast.rpt") if fast is None else fast)
    (reports / "lunboost_sta_typ.rpt").write_text(case("sta_typ.rpt") if typical is None else typical)
    (reports / "lunboost_power_regulation.rpt").write_text(
        case("power_regulation.rpt") if regulation is None else regulation)
    (reports / "lunboost_power_idle.rpt").write_text(case("power_idle.rpt") if idle is None else idle)
    (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "drt_antennas.log").write_text(antenna)
    (logs / "5_2_route.log").write_text(case("route.log") if route is None else route)
    return reports, logs


def sta(setup, hold):
    return f"OpenROAD\nworst slack max {setup}\nworst slack min {hold}\n"


def test_known_slacks_of_each_corner():
    assert figures.slacks(case("sta_slow.rpt")) == (78.9651, 0.5723)
    assert figures.slacks(case("sta_fast.rpt")) == (79.4494, 0.1194)


def test_known_run(tmp_path):
    values = figures.figures(*run_folder(tmp_path))
    assert values["setup_slack_ns"] == 78.9651
    assert values["hold_slack_ns"] == 0.1194
    assert values["violations"] == 0
    assert values["power_typ_uw"] == 24.676
    assert values["idd_typ_ua"] == pytest.approx(20.5633, abs=1e-4)
    assert values["power_regulation_uw"] == 19.731
    assert values["power_idle_uw"] == 18.653
    assert values["supply_ua"] == pytest.approx(16.4425, abs=1e-4)
    assert values["supply_idle_ua"] == pytest.approx(15.5442, abs=1e-4)


def test_known_activity_reports():
    assert figures.activity_power(case("power_regulation.rpt"), "regulation") == 1.9731e-05
    assert figures.activity_power(case("power_idle.rpt"), "idle") == 1.8653e-05


@pytest.mark.parametrize("name", ["power_wrong_scope.rpt", "power_truncated.rpt", "power_sdf_error.rpt"])
def test_recorded_bad_activity_report_fails(tmp_path, name):
    with pytest.raises(figures.ReportError):
        figures.figures(*run_folder(tmp_path, regulation=case(name)))


def test_windows_in_the_wrong_reports_fail(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.figures(*run_folder(tmp_path, regulation=case("power_idle.rpt"),
                                    idle=case("power_regulation.rpt")))


def test_garbled_activity_report_fails(tmp_path):
    text = case("power_regulation.rpt")
    window = "window regulation: 2000 cycles"
    garbled = (text.replace(window, "window regulation: 0 cycles"),
               text.replace(window, "regulation: 2000 cycles"),
               text.replace("unannotated     0", "unannotated     3"),
               text.replace("unannotated     0", ""),
               text.replace("Annotated 429 pin", "Annotated 0 pin"),
               "error: regulation lost\n" + text,
               "[ERROR STA-0001] cannot read\n" + text,
               text.replace("1.9731e-05", "nan"),
               text + text)
    for number, bad in enumerate(garbled):
        with pytest.raises(figures.ReportError):
            figures.figures(*run_folder(tmp_path / str(number), regulation=bad))


def test_garbled_power_report_fails(tmp_path):
    text = case("sta_typ.rpt")
    garbled = (text.replace("100.0%", "99.0%"), text.replace("2.4676e-05", "n/a"),
               text.replace("2.4676e-05", "-2.4676e-05"), text + text)
    for number, bad in enumerate(garbled):
        with pytest.raises(figures.ReportError):
            figures.figures(*run_folder(tmp_path / str(number), typical=bad))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_both_corners_in_either_order(tmp_path, swap):
    one, two = sta(5.0, 0.3), sta(4.0, 0.6)
    slow, fast = (two, one) if swap else (one, two)
    values = figures.figures(*run_folder(tmp_path, slow=slow, fast=fast))
    assert values["setup_slack_ns"] == 4.0
    assert values["hold_slack_ns"] == 0.3
    assert values["setup_slack_slow_ns"] == (4.0 if swap else 5.0)


def test_negative_slack_keeps_its_sign(tmp_path):
    values = figures.figures(*run_folder(tmp_path, fast=sta(-2.5, -0.0125)))
    assert values["setup_slack_ns"] == -2.5
    assert values["hold_slack_ns"] == -0.0125


@pytest.mark.parametrize("text", [
    sta("INF", 0.2),
    sta(3.0, "nan"),
    sta(3.0, "abc"),
    "worst slack max 3.0\n",
    sta(3.0, 0.2) + "worst slack min 0.1\n",
    "[ERROR STA-0001] cannot read\n" + sta(3.0, 0.2),
    "",
])
def test_garbled_timing_report_fails(tmp_path, text):
    with pytest.raises(figures.ReportError):
        figures.figures(*run_folder(tmp_path, slow=text))


@pytest.mark.parametrize("name", ["reports/lunboost_sta_fast.rpt", "reports/lunboost_sta_typ.rpt",
                                  "reports/lunboost_power_regulation.rpt",
                                  "reports/lunboost_power_idle.rpt", "reports/5_route_drc.rpt",
                                  "reports/drt_antennas.log", "logs/5_2_route.log"])
def test_missing_report_fails(tmp_path, name, capsys):
    reports, logs = run_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(reports, logs)
    assert figures.main([str(reports), str(logs)]) == 1
    assert " = " not in capsys.readouterr().out


def test_known_drc_report():
    assert figures.drc_count(case("drc_first_pass.rpt")) == 25
    assert figures.drc_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(figures.ReportError):
        figures.drc_count("Short on Metal2 at (36.38, 38.54)\n")


def test_drc_counted_in_violations(tmp_path):
    route = case("route.log").split("[INFO DRT-0199]   Number of violations = 4.")[0]
    route += "[INFO ANT-0002] Found 0 net violations.\n"
    values = figures.figures(*run_folder(tmp_path, drc=case("drc_first_pass.rpt"), route=route))
    assert values["drc_violations"] == 25
    assert values["violations"] == 25


def test_drc_report_against_route_log_fails(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.figures(*run_folder(tmp_path, drc=case("drc_first_pass.rpt")))


def test_antenna_nets_counted(tmp_path):
    route = case("route.log") + "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    values = figures.figures(*run_folder(tmp_path, route=route, antenna="Net: net20\nNet: net24\n"))
    assert values["antenna_violations"] == 2
    assert values["violations"] == 2


@pytest.mark.parametrize("antenna, tail", [
    ("", "[INFO ANT-0002] Found 2 net violations.\n"),
    ("Net: net20\n", ""),
])
def test_antenna_report_against_route_log_fails(tmp_path, antenna, tail):
    with pytest.raises(figures.ReportError):
        figures.figures(*run_folder(tmp_path, route=case("route.log") + tail, antenna=antenna))


def test_route_log_without_antenna_check_fails(tmp_path):
    route = case("route.log").split("[INFO ANT-0002]")[0]
    with pytest.raises(figures.ReportError):
        figures.figures(*run_folder(tmp_path, route=route))
