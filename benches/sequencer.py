#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {"bench": "sequencer_tb", "reset": "sequencer_reset_tb"}
MODEL = ROOT / "benches/pump_model.sv"
NETLIST = "results/ihp-sg13g2/lunboost_seq/base/1_2_yosys.v"


class BenchError(Exception):
    pass


def failure_count(log):
    counts = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} failure counts in the log, not exactly one")
    return int(counts[0])


def run(command, log_path, env=None):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log_path}")
    return result.stdout


def simulate(name, top, design, work, plusargs=()):
    image = work / f"{name}.vvp"
    sources = [*design, MODEL, ROOT / f"benches/{top}.sv"]
    run(["iverilog", "-g2012", "-DOPENROAD_CLKGATE", "-o", str(image), "-s", top, *map(str, sources)],
        work / f"{name}.compile.log")
    try:
        return failure_count(run(["vvp", "-n", str(image), *plusargs], work / f"{name}.log"))
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from error


def platform():
    return Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2"


def rtl_view():
    # the RTL's clock gate is the flow's OPENROAD_CLKGATE, which holds the kit's cell
    return [platform() / "verilog/sg13g2_stdcell.v", platform() / "cells_clkgate.v", ROOT / "rtl/lunboost_seq.sv"]


def synthesise(work):
    gates = work / "gates"
    run(["bash", "flow/run_flow.sh", "synth"], work / "synth.log",
        env={**os.environ, "FLOW_WORK": str(gates)})
    netlist = gates / NETLIST
    if not netlist.is_file():
        raise BenchError(f"synthesis left no netlist at {netlist}")
    return netlist


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer").resolve()
    work.mkdir(parents=True, exist_ok=True)
    views = {
        "rtl": rtl_view(),
        "gates": [platform() / "verilog/sg13g2_stdcell.v", synthesise(work)],
    }

    total = 0
    for view, design in views.items():
        for name, top in BENCHES.items():
            count = simulate(f"{view}_{name}", top, design, work)
            print(f"{view}_{name}_failures = {count}")
            total += count
    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
