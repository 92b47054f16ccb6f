#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SCENARIOS = ("regulation", "idle")
TYPICAL_VDD = 1.2


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"missing report {path}") from error


def slacks(text):
    if re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise ReportError("the timing session reported an error")
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        if kind in found:
            raise ReportError(f"two worst {kind} slacks")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"worst {kind} slack reads {value!r}") from None
        # INF means that no path was timed
        if not math.isfinite(number):
            raise ReportError(f"worst {kind} slack reads {value!r}")
        found[kind] = number
    if set(found) != {"max", "min"}:
        raise ReportError("worst setup or hold slack missing")
    return found["max"], found["min"]


def total_power(text):
    totals = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%\s*$", text, re.MULTILINE)
    if len(totals) != 1:
        raise ReportError(f"{len(totals)} power totals in the report, not exactly one")
    try:
        watts = float(totals[0])
    except ValueError:
        raise ReportError(f"total power reads {totals[0]!r}") from None
    if not math.isfinite(watts) or watts <= 0:
        raise ReportError(f"total power reads {totals[0]!r}")
    return watts


def activity_power(text, scenario):
    # the simulation log comes first, then the power session
    if re.search(r"^\[?(SDF )?error", text, re.MULTILINE | re.IGNORECASE):
        raise ReportError(f"the {scenario} simulation or its power session reported an error")
    windows = re.findall(rf"^window {scenario}: (\d+) cycles", text, re.MULTILINE)
    if len(windows) != 1 or int(windows[0]) == 0:
        raise ReportError(f"no single {scenario} window in its report")
    annotated = re.findall(r"^Annotated (\d+) pin activities\.$", text, re.MULTILINE)
    if len(annotated) != 1 or int(annotated[0]) == 0:
        raise ReportError(f"the {scenario} activity annotated no pin")
    # a pin left out would take OpenSTA's default activity
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(unannotated) != 1:
        raise ReportError(f"no count of unannotated pins for {scenario}")
    if int(unannotated[0]) != 0:
        raise ReportError(f"{unannotated[0]} pins without {scenario} activity")
    return total_power(text)


def drc_count(text):
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError("routing DRC report holds text but no violation")
    return count


def last_count(pattern, text, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise ReportError(f"no {what} count in the route log")
    return int(counts[-1])


def figures(reports, logs):
    reports = Path(reports)
    logs = Path(logs)
    setup = {}
    hold = {}
    for corner in CORNERS:
        setup[corner], hold[corner] = slacks(read(reports / f"lunboost_sta_{corner}.rpt"))

    # report_power at the typical library, with OpenSTA's default activity and with simulated windows
    power = total_power(read(reports / "lunboost_sta_typ.rpt"))
    activity = {scenario: activity_power(read(reports / f"lunboost_power_{scenario}.rpt"), scenario)
                for scenario in SCENARIOS}

    route_log = read(logs / "5_2_route.log")
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    routed = last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log,
                        "routing violation")
    if routed != drc:
        raise ReportError(f"route log ends with {routed} violations, its DRC report lists {drc}")

    # the antenna report lists nets only when there are some
    antenna_report = read(reports / "drt_antennas.log")
    antenna = last_count(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", route_log, "antenna")
    if (antenna == 0) != (antenna_report.strip() == ""):
        raise ReportError(f"route log counts {antenna} antenna nets, its report disagrees")

    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
    result["setup_slack_ns"] = min(setup.values())
    result["hold_slack_ns"] = min(hold.values())
    result["drc_violations"] = drc
    result["antenna_violations"] = antenna
    result["violations"] = drc + antenna
    result["power_typ_uw"] = round(power * 1e6, 4)
    result["idd_typ_ua"] = round(power / TYPICAL_VDD * 1e6, 4)
    result["power_regulation_uw"] = round(activity["regulation"] * 1e6, 4)
    result["power_idle_uw"] = round(activity["idle"] * 1e6, 4)
    result["supply_ua"] = round(activity["regulation"] / TYPICAL_VDD * 1e6, 4)
    result["supply_idle_ua"] = round(activity["idle"] / TYPICAL_VDD * 1e6, 4)
    return result


def main(arguments):
    if len(arguments) != 2:
        print("usage: figures.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(*arguments)
    except ReportError as error:
        print(f"flow figures failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
