import importlib.util
import os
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
