#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from stress import StressError, read_raw  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")
STAMPS = os.path.join(ROOT, "build", "plots")
IMAGES = os.path.join(ROOT, "doc", "img")

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

RISE_TARGET_V = 3.84
RISE_LIMIT_US = 12.0
REGULATION_WINDOW_US = (2.0, 5.0)
STRESS_LIMIT_V = 1.45
STRESS_GROUPS = (
    ("nmos", "core NMOS"),
    ("pmos", "core main PMOS"),
    ("aux", "core restore PMOS"),
    ("stack", "discharge stack"),
)
STAGES = range(1, 6)
SUPPLIES = {"stress": "1.32"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class PlotError(Exception):
    pass


# printed figures

def read_figures(text, names):
    """Return {name: value} for each name printed as `name = value` in a run log."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"garbled figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise PlotError(f"figure is not finite: {line.strip()}")

        # ngspice prints a measure once from meas and again from print, in other digits
        if name in found and not math.isclose(found[name], value, rel_tol=1e-4, abs_tol=1e-12):
            raise PlotError(f"{name} printed twice, as {found[name]:g} and {value:g}")
        found[name] = value

    missing = sorted(wanted - set(found))
    if missing:
        raise PlotError(f"not printed: {', '.join(missing)}")
    return found


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error


def read_stamp(text):
    """Return (commit, command, status) from the record that `make plots` keeps of a run."""
    fields = {}
    for line in text.splitlines():
        if " " in line.strip():
            key, value = line.strip().split(" ", 1)
            fields[key] = value.strip()
    if not fields.get("commit") or not fields.get("command"):
        raise PlotError("the run record names no commit or command")
    if not re.fullmatch(r"-?\d+", fields.get("status", "")):
        raise PlotError("the run record has no exit status, so the run did not finish")
    return fields["commit"], fields["command"], int(fields["status"])


# a whole sign-off run, set by --run, serves every plot from one commit
SIGNOFF_RUN = None


def stamp(bench):
    name = "signoff" if SIGNOFF_RUN else bench
    return read_stamp(read_text(os.path.join(STAMPS, f"{name}.run")))


def run_folder(bench, corner):
    # a row with its own supply runs in a folder named after it, such as tt_vdd_1.32
    if SIGNOFF_RUN:
        folder = os.path.join(SIGNOFF_RUN, "spec", bench)
    else:
        folder = os.path.join(RUNS, f"lunboost.sim.{bench}", "spec", bench)
    supply = SUPPLIES.get(bench)
    return os.path.join(folder, f"{corner}_vdd_{supply}" if supply else corner)


def run_log(bench, corner, post=False):
    return read_text(os.path.join(run_folder(bench, corner), "post.log" if post else "run.log"))


def waveform(bench, corner, name="v(vout)"):
    path = os.path.join(run_folder(bench, corner), f"{bench}.raw")
    try:
        waves = read_raw(path)
    except StressError as error:
        raise PlotError(str(error)) from error
    if "time" not in waves or name not in waves:
        raise PlotError(f"{path} holds no {name}")
    return waves["time"], waves[name]


def caption(commit, command, status):
    netlist = "schematic netlists" if "--schematic" in command else "drawn blocks extracted, others schematic"
    text = f"doc/plots.py, run of commit {commit}, {netlist}: {command}"
    if status:
        text += f" (exited with {status}: a row missed or a run failed)"
    return text


# plate voltages

def plate_voltages(waves):
    """Largest voltage across each pumping capacitor and largest top plate of each Cs, per stage."""
    def wave(node):
        key = f"v({node})"
        if key not in waves:
            raise PlotError(f"waveform {key} is missing")
        return waves[key]

    # CA and CB of odd stages sit on DA and DB, of even stages on DB and DA
    core = "xdut.xpump.xcore"
    main = {1: wave("xdut.xpump.da"), 0: wave("xdut.xpump.db")}
    figures = {}
    for stage in STAGES:
        odd = stage % 2
        pumping = max(np.max(np.abs(wave(f"{core}.a{stage}") - main[odd])),
                      np.max(np.abs(wave(f"{core}.b{stage}") - main[1 - odd])))
        # DC and DD are not saved, so each Cs is taken from its top plate to ground.
        # That bounds it while the auxiliary driver sits between ground and the rail.
        auxiliary = max(np.max(np.abs(wave(f"{core}.ca{stage}"))), np.max(np.abs(wave(f"{core}.cb{stage}"))))
        figures[f"plate_pump{stage}_v"] = float(pumping)
        figures[f"plate_aux{stage}_v"] = float(auxiliary)
    figures["plate_pump_v"] = max(figures[f"plate_pump{stage}_v"] for stage in STAGES)
    figures["plate_aux_v"] = max(figures[f"plate_aux{stage}_v"] for stage in STAGES)
    return figures


# plots

def new_axes(width=6.4, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, name, note):
    from matplotlib import pyplot

    figure.text(0.01, 0.01, note, fontsize=6, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    os.makedirs(IMAGES, exist_ok=True)
    path = os.path.join(IMAGES, name)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path


def plot_rise(corners):
    run = stamp("rise")
    figure, axes = new_axes()
    for corner in corners:
        time, vout = waveform("rise", corner)
        figures = read_figures(run_log("rise", corner), ["rise_us", "vout_end_v"])
        label = f"{corner}: {figures['rise_us']:.2f} us, {figures['vout_end_v']:.3f} V at the end"
        axes.plot(time * 1e6, vout, color=COLOURS.get(corner), linewidth=0.8, label=label)
    axes.axhline(RISE_TARGET_V, color="black", linestyle="--", linewidth=0.7,
                 label=f"{RISE_TARGET_V} V, within {RISE_LIMIT_US:g} us of enable")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Rise from enable, 20 pF and 5 uA load, whole circuit")
    axes.legend(fontsize=7, loc="lower right")
    return save(figure, "rise.png", caption(*run))


def plot_regulation(corner="tt"):
    run = stamp("regulation")
    time, vout = waveform("regulation", corner)
    figures = read_figures(run_log("regulation", corner), ["vout_avg_v", "vout_min_v", "vout_max_v", "ripple_mv"])
    start, stop = REGULATION_WINDOW_US
    inside = (time * 1e6 >= start) & (time * 1e6 <= stop)
    if np.count_nonzero(inside) < 2:
        raise PlotError("the regulation waveform does not cover its measuring window")

    figure, axes = new_axes()
    axes.plot(time[inside] * 1e6, vout[inside], color=COLOURS.get(corner), linewidth=0.7, label="VOUT")
    axes.axhline(figures["vout_avg_v"], color="black", linewidth=0.7,
                 label=f"average {figures['vout_avg_v']:.3f} V")
    for name in ("vout_min_v", "vout_max_v"):
        axes.axhline(figures[name], color="gray", linestyle="--", linewidth=0.6)
    axes.plot([], [], color="gray", linestyle="--", linewidth=0.6,
              label=f"peak to peak {figures['ripple_mv']:.1f} mV")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"Output in regulation at {corner}, 20 pF and 5 uA load, whole circuit")
    span = figures["vout_max_v"] - figures["vout_min_v"]
    axes.set_ylim(figures["vout_min_v"] - 0.1 * span, figures["vout_max_v"] + 0.4 * span)
    axes.legend(fontsize=7, loc="upper center", ncol=3)
    return save(figure, "regulation.png", caption(*run))


def stress_figures(corner):
    names = ["vmax_v"] + [f"vmax_{group}_v" for group, _ in STRESS_GROUPS]
    return read_figures(run_log("stress", corner, post=True), names)


def plot_stress(corners):
    run = stamp("stress")
    table = {corner: stress_figures(corner) for corner in corners}

    figure, axes = new_axes()
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        values = [table[corner][f"vmax_{group}_v"] for group, _ in STRESS_GROUPS]
        places = np.arange(len(STRESS_GROUPS)) + (index - (len(corners) - 1) / 2) * width
        bars = axes.bar(places, values, width, color=COLOURS.get(corner), label=corner)
        for bar, value in zip(bars, values):
            axes.text(bar.get_x() + bar.get_width() / 2, value - 0.02, f"{value:.3f}",
                      ha="center", va="top", fontsize=6, color="white")
    axes.axhline(STRESS_LIMIT_V, color="tab:red", linestyle="--", linewidth=0.8, label="limit 1.45 V")
    axes.set_xticks(np.arange(len(STRESS_GROUPS)))
    axes.set_xticklabels([label for _, label in STRESS_GROUPS], fontsize=8)
    axes.set_ylim(0, max(1.8, max(max(figures.values()) for figures in table.values()) + 0.2))
    axes.set_ylabel("largest terminal pair (V)")
    axes.set_title("Device stress at 1.32 V through the stress sequence")
    axes.legend(fontsize=7, loc="upper center", ncol=len(corners) + 1)
    return save(figure, "stress.png", caption(*run))


def print_plates(corner):
    path = os.path.join(run_folder("stress", corner), "stress.raw")
    try:
        waves = read_raw(path)
    except StressError as error:
        raise PlotError(str(error)) from error
    for name, value in plate_voltages(waves).items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=["rise", "regulation", "stress", "plates"])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--run", help="folder of a whole sign-off run, such as build/signoff/lunboost")
    arguments = parser.parse_args(argv)
    global SIGNOFF_RUN
    SIGNOFF_RUN = arguments.run
    corners = [corner for corner in arguments.corners.split(",") if corner]

    try:
        if arguments.part == "rise":
            print(plot_rise(corners))
        elif arguments.part == "regulation":
            print(plot_regulation(corners[0]))
        elif arguments.part == "stress":
            print(plot_stress(corners))
        else:
            print_plates(corners[0])
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
