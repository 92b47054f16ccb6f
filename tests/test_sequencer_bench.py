import importlib.util
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sequencer")

spec = importlib.util.spec_from_file_location("sequencer", os.path.join(ROOT, "benches", "sequencer.py"))
sequencer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer)

# bench_pass.log is the bench on the clean RTL, bench_fault.log on the RTL with the planted fault


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_counts():
    assert sequencer.failure_count(case("bench_pass.log")) == 0
    assert sequencer.failure_count(case("bench_fault.log")) == 176


@pytest.mark.parametrize("log", [
    "",
    "case: enable to READY from 0 V\n",
    "failures = 0\nfailures = 3\n",
    "failures = x\n",
    "failures = -1\n",
    "failures =\n",
])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(sequencer.BenchError):
        sequencer.failure_count(log)


def test_count_is_not_taken_from_a_failure_message():
    log = "FAIL at 100 ns: expected failures = 0\nfailures = 2\n"
    assert sequencer.failure_count(log) == 2


def test_tool_that_fails_to_run_fails(tmp_path):
    with pytest.raises(sequencer.BenchError):
        sequencer.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "log")
    with pytest.raises(OSError):
        sequencer.run(["no-such-simulator"], tmp_path / "log")


REENABLE_CASE = "case: re-enable after a whole discharge interval with the enable request held"
# the old circuit's divider: FB pulled up to VDD during DIS, 2.5 us to decay at tt
OLD_DIVIDER = ["+fb_pull_up=1.2", "+fb_tau_ns=2500"]


def bench_log(tmp_path, plusargs=()):
    count = sequencer.simulate("bench", "sequencer_tb", sequencer.rtl_view(), tmp_path, plusargs)
    return count, (tmp_path / "bench.log").read_text()


def test_reenable_case_passes_with_the_divider_holding_its_ratio(tmp_path):
    count, log = bench_log(tmp_path)
    assert count == 0
    case_log = log.split(REENABLE_CASE, 1)[1]
    rise = re.search(r"VOUT at 3\.84 V ([\d.]+) us after the re-enable", case_log)
    assert rise and 3.0 < float(rise.group(1)) < 6.0
    assert "READY after" in case_log


def test_old_divider_raises_ready_below_target(tmp_path):
    count, log = bench_log(tmp_path, OLD_DIVIDER)
    assert count > 0
    case_log = log.split(REENABLE_CASE, 1)[1]
    assert re.search(r"^FAIL at \d+ ns: READY with VOUT at [0-3]\.\d+ V, below 3\.84 V$", case_log, re.MULTILINE)


@pytest.mark.parametrize("plusarg", ["+fb_pull_up=1.2V", "+fb_tau_ns=", "+fb_tau_ns=0"])
def test_garbled_model_setting_fails(tmp_path, plusarg):
    with pytest.raises(sequencer.BenchError):
        sequencer.simulate("bench", "sequencer_tb", sequencer.rtl_view(), tmp_path, [plusarg])
