#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import lunboost  # noqa: E402

LIMITS = ROOT / "signoff/lunboost.limits.toml"
ANALOG = ROOT / "spice/lunboost_analog.spice"
RISE_DECK = ROOT / "benches/rise.sp"
PRESET = ROOT / "benches/preset.inc"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

PUMP_VOUTS = (2.0, 3.0, 4.0, 5.0)
MISMATCH_SEEDS = range(1, 17)
YIELD_SAMPLES = 1000
YIELD_SEED = 1
YIELD_VDD = 1.08
VREF = 1.0
COUT = 20e-12
ILOAD = 5e-6
RISE_TARGET = 3.84

SLOT = lunboost.SLOT
STROBE_START = 20e-9
NOISE_START = 10e3
NOISE_STOP = 10e9
NOISE_CAP_FREQ = 10e6


class BenchError(Exception):
    pass


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no figure {name} in the log")
        try:
            value = float(found[name])
        except ValueError as error:
            raise BenchError(f"figure {name} is not a number: {found[name]}") from error
        if not np.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        values[name] = value
    return values


class Runner:
    def __init__(self, work, header, netlist):
        self.work = work
        self.header = header
        self.netlist = netlist
        self.cpu = {}
        pdk = Path(os.environ["PDK_ROOT"])
        osdi = "".join(f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi\n" for name in OSDI)
        (work / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + osdi)
        self.stdcells = work / "stdcells.spice"
        cells = ("sg13g2_buf_1", "sg13g2_buf_2", MAIN_GATE, AUX_GATE)
        self.stdcells.write_text(kit_cells(pdk / STDCELLS, netlist, cells))

    def run(self, name, body, names, header=None):
        deck = self.work / f"{name}.sp"
        deck.write_text(
            f"Lunboost model bench {name}\n"
            f".include {header or self.header}\n"
            f".include {self.netlist}\n"
            f".include {self.stdcells}\n" + body + "\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work,
                                capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = result.stdout + result.stderr
        (self.work / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}, log in {name}.log")
        try:
            return figures(log, names)
        except BenchError as error:
            raise BenchError(f"{name}: {error}, log in {name}.log") from error


def kit_cells(library, netlist, cells):
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE))
    text = library.read_text()
    out = []
    for cell in cells:
        if cell in defined:
            continue
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"no {cell} in {library}")
        out.append(match.group(0))
    return "\n".join(out) + "\n"


def mismatch_header(header, seed):
    lines = []
    for line in header.read_text().splitlines():
        match = re.match(r"\.lib\s+(\S+)\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            library, section = match.groups()
            sections = re.findall(r"^\.lib\s+(\S+)", Path(library).read_text(), re.MULTILINE | re.IGNORECASE)
            if f"{section}_mismatch".lower() in (s.lower() for s in sections):
                line = f".lib {library} {section}_mismatch"
        line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if f"seed={seed}" not in text or "_mismatch" not in text:
        raise BenchError("the corner header has no seed option or no mismatch section")
    return text


# supply, clock, reference and requests as the whole-circuit benches drive them
SOURCES = """
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clocksource 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clocksource clk 50
vreference referencesource 0 1.0
rreference referencesource vref 10k
"""


def comparator_deck(span, step, resolve, ratio):
    """FB ramps upward through VREF from a divider on a driven VOUT, one step per strobe."""
    target = VREF / ratio
    low, high = target * (1 - span / VREF), target * (1 + span / VREF)
    ramp_start = 500e-9 if resolve else 300e-9
    strobes = round(2 * span / step)
    ramp_end = ramp_start + strobes * SLOT
    points = [(0, low)]
    if resolve:
        over, under = target * (1 + 0.005 / VREF), target * (1 - 0.005 / VREF)
        points += [(300e-9, low), (301e-9, over), (400e-9, over), (401e-9, under),
                   (450e-9, under), (451e-9, low)]
    points += [(ramp_start, low), (ramp_end, high)]
    pwl = " ".join(f"{t:.4g} {v:.6g}" for t, v in points)
    measures = ""
    prints = "fb_hold_v vout_hold_v fb_before_v fb_after_v"
    if resolve:
        measures = f"""
meas tran resolve_fall trig v(strobe) val=$&vhalf td=310n rise=1 targ v(fire) val=$&vhalf td=310n fall=1
meas tran resolve_rise trig v(strobe) val=$&vhalf td=410n rise=1 targ v(fire) val=$&vhalf td=410n rise=1
let resolve_fall_ns = resolve_fall*1e9
let resolve_rise_ns = resolve_rise*1e9
"""
        prints += " resolve_fall_ns resolve_rise_ns"
    return f"""
vsupply supply 0 {{vdd}}
rsupply supply vdd 1
vreference referencesource 0 {VREF}
rreference referencesource vref 10k
vstrobe strobesource 0 pulse(0 {{vdd}} {STROBE_START:.4g} 1n 1n 4n {SLOT:.4g})
rstrobe strobesource strobe 50
vidle idleb 0 {{vdd}}
xidle idle idleb vdd 0 sg13g2_inv_1
xbias vdd idle nbias pbias 0 cp_bias
vout vout 0 pwl({pwl})
xdivider vout t3 t2 fb 0 cp_divider
vdischarge dischargeb 0 {{vdd}}
xdischarge dischg dischargeb vdd 0 sg13g2_inv_1
xstack vout t3 t2 fb dischg vdd 0 cp_discharge
xcomparator vref fb strobe nbias idle vdd fire 0 cp_comparator
xload fireb fire vdd 0 sg13g2_inv_1
cwireFb fb 0 10f
cwireFire fire 0 10f
cwireBias nbias 0 30f

.control
set num_threads=1
save v(fire) v(fb) v(vout) v(strobe)
tran 0.25n {ramp_end + SLOT:.4g}
let vhalf = 0.5*vecmax(v(strobe))
meas tran fb_hold_v find v(fb) at=250n
meas tran vout_hold_v find v(vout) at=250n
{measures}
* the trip lies between the last strobe that reported FIRE high and the first that reported it low
meas tran trip_s when v(fire)=$&vhalf td={ramp_start:.4g} fall=1
let strobe_index = floor((trip_s - {STROBE_START:.4g})/{SLOT:.4g})
let strobe_after = {STROBE_START:.4g} + strobe_index*{SLOT:.4g} + 0.5n
let strobe_before = strobe_after - {SLOT:.4g}
meas tran fb_after_v find v(fb) at=$&strobe_after
meas tran fb_before_v find v(fb) at=$&strobe_before
print {prints}
rusage
.endc
"""


def divider_deck():
    """Divider ratio, current and input capacitance, and the preamp noise referred to VOUT."""
    return f"""
.options sparse
vsupply supply 0 {{vdd}}
rsupply supply vdd 1
vreference referencesource 0 {VREF}
rreference referencesource vref 10k
vstrobe strobesource 0 0
rstrobe strobesource strobe 50
vidle idleb 0 {{vdd}}
xidle idle idleb vdd 0 sg13g2_inv_1
xbias vdd idle nbias pbias 0 cp_bias
vout vout 0 dc {VREF / 0.25} ac 1
xdivider vout t3 t2 fb 0 cp_divider
vdischarge dischargeb 0 {{vdd}}
xdischarge dischg dischargeb vdd 0 sg13g2_inv_1
xstack vout t3 t2 fb dischg vdd 0 cp_discharge
xcomparator vref fb strobe nbias idle vdd fire 0 cp_comparator
cwireFb fb 0 10f
cwireBias nbias 0 30f

.control
set num_threads=1
op
let ratio = v(fb)/v(vout)
let divider_ua = -i(vout)*1e6
print ratio divider_ua
ac lin 1 {NOISE_CAP_FREQ:.4g} {NOISE_CAP_FREQ:.4g}
let cin_pf = imag(-i(vout))/(2*pi*{NOISE_CAP_FREQ:.4g})*1e12
print cin_pf
noise v(xcomparator.o2b, xcomparator.o2a) vout dec 20 {NOISE_START:.4g} {NOISE_STOP:.4g}
setplot noise1
let preamp_gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
print preamp_gain
setplot noise2
let onoise_uv = onoise_total*1e6
print onoise_uv
rusage
.endc
"""


def pump_deck(vout, phases):
    """Core and drivers on their rail, with bench phases firing every slot and VOUT held, from preset nodes."""
    return f"""
{BLOCK_SOURCES}
{phase_sources(phases)}
{DRIVEN_PUMP}
vhold hold 0 {vout}
rhold hold vout 1

.param vpreset={vout}
{core_preset(PRESET.read_text())}

.control
set num_threads=1
save i(vhold) v(xdut.xpump.vrail) v(xdut.xpump.da)

* windows counted from the first main phase
stop when v(xdut.xpump.da) > 0.5
tran 0.25n {PUMP_LIMIT:.4g}
let first = time[length(time) - 1]
let finish = first + {PUMP_WINDOWS[-1] + 2 * SLOT:.4g}
delete all
stop when time > $&finish
resume
{"".join(f"let start{k} = first + {start:.4g}{chr(10)}let stop{k} = start{k} + {2 * SLOT:.4g}{chr(10)}meas tran window{k}_a avg i(vhold) from=$&start{k} to=$&stop{k}{chr(10)}" for k, start in enumerate(PUMP_WINDOWS))}
meas tran vrail_v avg v(xdut.xpump.vrail) from=$&start0 to=$&finish
let first_ns = first*1e9
print {" ".join(f"window{k}_a" for k in range(len(PUMP_WINDOWS)))} vrail_v first_ns
rusage
.endc
"""


def enable_deck():
    """Idle pump on its loaded output, then EN: the stage voltages at enable and the first slot."""
    return f"""
{SOURCES}
venable enableb 0 pwl(0 {{vdd}} 100n {{vdd}} 101n 0)
{FIRING_PUMP}
cload vout 0 20p
bload vout 0 i=5u*tanh(max(v(vout), 0)/0.2)
xdivider vout t3 t2 fb 0 cp_divider

* the rail's idle level through the operating point only, as in the rise bench
.ic v(xdut.xpump.vrail)=1.0

* generator logic idle: at fast and 1.08 V the operating point otherwise settles with RUN2 and GA
* high and EN low, so the first slot fires at time zero and ends the run before EN
.ic v(xdut.xpump.xphasegen.run)=0 v(xdut.xpump.xphasegen.run2)=0
.ic v(xdut.xpump.xphasegen.ga)=0 v(xdut.xpump.xphasegen.gb)=0

.control
set num_threads=1
save v(en) v(vout) v(xdut.xpump.da) {" ".join(f"v(xdut.xpump.xcore.s{k})" for k in range(1, lunboost.STAGES))}
stop when v(xdut.xpump.da) > 0.5
tran 0.25n 2u
{"".join(f"let start{k}_v = v(xdut.xpump.xcore.s{k})[0]{chr(10)}" for k in range(1, lunboost.STAGES))}
let start{lunboost.STAGES}_v = v(vout)[0]
meas tran enable_s when v(en)=0.6 rise=1
meas tran first_s when v(xdut.xpump.da)=0.5 rise=1
let enable_delay_ns = (first_s - enable_s)*1e9
print {" ".join(f"start{k}_v" for k in range(1, lunboost.STAGES + 1))} enable_delay_ns
rusage
.endc
"""


def rise_deck():
    """The circuit and sources of the rise bench, stopped soon after VOUT reaches the target."""
    text = RISE_DECK.read_text().replace("$ROOT", str(ROOT))
    circuit = text.split("\n", 1)[1].split(".control", 1)[0]
    return circuit + f"""
.control
set num_threads=1
set xtrtol=7
save v(vout) v(en)
stop when v(vout) > {RISE_TARGET + 0.06}
tran 0.25n 13u
meas tran enable_s when v(en)=0.6 rise=1
meas tran reach_s when v(vout)={RISE_TARGET} rise=1
let rise_transistor_us = (reach_s - enable_s)*1e6
print rise_transistor_us
rusage
.endc
"""


PUMP_WINDOWS = (200e-9, 300e-9, 400e-9)
PUMP_LIMIT = 3e-6
PUMP_ONLY = """
.subckt pump_only CLK EN DIS FIRE VDD VREF VOUT VSS
xbias VDD IDLE NBIAS PBIAS VSS cp_bias
xpump CLK EN DIS FIRE NBIAS PBIAS VDD VREF VOUT STROBE IDLE DISCHG VSS cp_pump
.ends pump_only
.include {root}/spice/cp_pump.spice
xdut clk en dis fire vdd vref vout 0 pump_only
""".format(root=ROOT)

# requests through kit inverters, every slot fired
FIRING_PUMP = """xenable en enableb vdd 0 sg13g2_inv_1
vdischarge dischargeb 0 {vdd}
xdischarge dis dischargeb vdd 0 sg13g2_inv_1
vfire fireb 0 0
xfire fire fireb vdd 0 sg13g2_inv_1
""" + PUMP_ONLY

# supply, reference and IDLE for the block bench of the core, its drivers and their rail
BLOCK_SOURCES = """
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference referencesource 0 1.0
rreference referencesource vref 10k
vidle idleb 0 {vdd}
xidle idle idleb vdd 0 sg13g2_inv_1
"""

# the extracted core holds the phase lines along its stages, so only the short run from each
# driver to the core's edge is added here, in place of cp_pump's estimated loads on DA to DD
DRIVEN_PUMP = """
.subckt driven_pump PA PB PC PD NBIAS IDLE VDD VREF VOUT VSS
xrail VDD VREF NBIAS IDLE VRAIL VRAIL VSS cp_rail
xdriverA PA DA VRAIL VSS cp_driver
xdriverB PB DB VRAIL VSS cp_driver
xdriverC PC DC VRAIL VSS cp_driver_aux
xdriverD PD DD VRAIL VSS cp_driver_aux
xcore DA DB DC DD VDD VOUT VSS cp_core
xwireDA DA VSS cparasitic c=20f
xwireDB DB VSS cparasitic c=20f
xwireDC DC VSS cparasitic c=20f
xwireDD DD VSS cparasitic c=20f
xwirePA PA VSS cparasitic c=10f
xwirePB PB VSS cparasitic c=10f
xwirePC PC VSS cparasitic c=10f
xwirePD PD VSS cparasitic c=10f
xwireRail VRAIL VSS cparasitic c=150f
.ends driven_pump

.subckt pump_block PA PB PC PD IDLE VDD VREF VOUT VSS
xbias VDD IDLE NBIAS PBIAS VSS cp_bias
xpump PA PB PC PD NBIAS IDLE VDD VREF VOUT VSS driven_pump
.ends pump_block

xdut pa pb pc pd idle vdd vref vout 0 pump_block
"""


@dataclass(frozen=True)
class Slot:
    aux_return: float
    main_fall: float
    main_rise: float
    aux_fall: float


@dataclass(frozen=True)
class Phases:
    rising: Slot
    falling: Slot


# phase generator outputs at the driver inputs, in seconds from the CLK edge that opens the slot to
# each phase edge, all at half VDD; measured in a copy of the timing bench with PA to PD saved, run on
# commit 373c2c6, whose generator and drivers are those of the sign-off run of 2afe8c3
PHASES = {
    "tt": Phases(rising=Slot(0.425e-9, 8.164e-9, 14.397e-9, 16.589e-9),
                 falling=Slot(0.406e-9, 9.144e-9, 15.598e-9, 17.776e-9)),
    "slow": Phases(rising=Slot(0.663e-9, 10.347e-9, 17.937e-9, 20.972e-9),
                   falling=Slot(0.618e-9, 11.508e-9, 19.312e-9, 22.261e-9)),
    "fast": Phases(rising=Slot(0.289e-9, 6.602e-9, 11.872e-9, 13.466e-9),
                   falling=Slot(0.274e-9, 7.246e-9, 12.809e-9, 14.393e-9)),
}
PHASE_START = 50e-9
PHASE_EDGE = 0.1e-9
MAIN_GATE = "sg13g2_and2_1"
AUX_GATE = "sg13g2_nand2_1"


def phase_timing(corner):
    if corner not in PHASES:
        raise BenchError(f"no phase timing for corner {corner}")
    phases = PHASES[corner]
    for slot in (phases.rising, phases.falling):
        if not 0 < slot.aux_return < slot.main_fall < slot.main_rise < slot.aux_fall < SLOT:
            raise BenchError(f"phase timing of corner {corner} is out of order: {slot}")
    return phases


def phase_source(node, gate, start, stop):
    # the generator's own output gates with their second input tied high: an AND for a main phase,
    # which is high from start to stop, and a NAND for an auxiliary phase, which is low then
    return (f"v{node} {node}s 0 pulse(0 {{vdd}} {start - PHASE_EDGE / 2:.6g} {PHASE_EDGE:.4g} {PHASE_EDGE:.4g} "
            f"{stop - start - PHASE_EDGE:.6g} {2 * SLOT:.4g})\n"
            f"x{node} {node} {node}s vdd vdd 0 {gate}\n")


def phase_sources(phases):
    """PA to PD firing every slot from PHASE_START: branch A in slots opened by a CLK rise, B by a fall."""
    rise, fall, period = PHASE_START, PHASE_START + SLOT, 2 * SLOT
    a, b = phases.rising, phases.falling
    return (phase_source("pa", MAIN_GATE, rise + a.main_rise, fall + b.main_fall)
            + phase_source("pc", AUX_GATE, rise + a.aux_fall, fall + b.aux_return)
            + phase_source("pb", MAIN_GATE, fall + b.main_rise, rise + period + a.main_fall)
            + phase_source("pd", AUX_GATE, fall + b.aux_fall, rise + period + a.aux_return))


def core_preset(text):
    """The whole-circuit preset without its phase generator groups, which the block bench lacks."""
    groups = []
    for group in re.split(r"\n\s*\n", text):
        lines = [line for line in group.splitlines() if "xphasegen" not in line.lower()]
        if any(line.lower().startswith(".ic") for line in lines):
            groups.append("\n".join(lines))
    kept = "\n\n".join(groups)
    if "xdut.xpump.xcore.s1" not in kept.lower() or "vpreset" not in kept:
        raise BenchError("the preset holds no stage voltages of the core")
    return kept + "\n"


def nominal_vdd(corner):
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    if corner not in corners:
        raise BenchError(f"corner {corner} is not in {LIMITS.name}")
    return float(corners[corner]["vdd"])


def corner_run(work, corner, vdd):
    # signoff runs a row's own supply in a folder named CORNER_vdd_V even where it equals the
    # corner's, so that folder skips the transistor rise; under any other name the rise runs
    at_run = re.fullmatch(rf"{re.escape(corner)}_vdd_[0-9.]+", work.name) is not None
    return abs(vdd - nominal_vdd(corner)) < 1e-9 and not at_run


def limits():
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        return {
            "vout_min": float(rows["vout_avg"]["min"]),
            "vout_max": float(rows["vout_avg"]["max"]),
            "ripple_max": float(rows["ripple"]["max"]) * 1e-3,
            "rise_max": float(rows["rise_time"]["max"]) * 1e-6,
        }
    except KeyError as error:
        raise BenchError(f"{LIMITS.name} lacks the limit {error}") from error


def output_wire():
    match = re.search(r"^xwireOut\s+VOUT\s+VSS\s+cparasitic\s+c=([0-9.]+)f\s*$", ANALOG.read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"no output wire load in {ANALOG.name}")
    return float(match.group(1)) * 1e-15


def comparator_trip(values):
    before, after = values["fb_before_v"], values["fb_after_v"]
    if not before < after:
        raise BenchError(f"FB did not rise between the strobes around the trip ({before} V, {after} V)")
    return 0.5 * (before + after)


def slowest(values):
    return max(values["resolve_fall_ns"], values["resolve_rise_ns"])


def main():
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    nominal = corner_run(work, corner, vdd)
    yielding = abs(vdd - YIELD_VDD) < 1e-9
    bounds = limits()
    phases = phase_timing(corner)
    runner = Runner(work, header, netlist)
    out = {}

    # divider and preamp noise
    divider = runner.run("divider", divider_deck(), ["ratio", "divider_ua", "cin_pf", "preamp_gain", "onoise_uv"])
    out["ratio"] = divider["ratio"]
    out["divider_ua"] = divider["divider_ua"]
    out["noise_estimate_mv"] = divider["onoise_uv"] / divider["preamp_gain"] * 1e-3

    # comparator trip point and resolution
    trip_names = ["fb_hold_v", "vout_hold_v", "fb_before_v", "fb_after_v"]
    comparator = runner.run("comparator", comparator_deck(0.008, 0.0005, True, divider["ratio"]),
                             trip_names + ["resolve_fall_ns", "resolve_rise_ns"])
    trip = comparator_trip(comparator)
    out["offset_mv"] = (trip - VREF) * 1e3
    out["resolve_ns"] = slowest(comparator)

    # pump at enable
    enable = runner.run("enable", enable_deck(),
                        [f"start{k}_v" for k in range(1, lunboost.STAGES + 1)] + ["enable_delay_ns"])
    start = [enable[f"start{k}_v"] for k in range(1, lunboost.STAGES + 1)]
    out["enable_delay_ns"] = enable["enable_delay_ns"]

    # pump held at each output voltage
    window_names = [f"window{k}_a" for k in range(len(PUMP_WINDOWS))]
    currents, rails = [], []
    for vout in PUMP_VOUTS:
        held = runner.run(f"pump{vout:g}v", pump_deck(vout, phases), window_names + ["vrail_v"])
        current = lunboost.settled([held[name] for name in window_names])
        currents.append(current)
        rails.append(held["vrail_v"])
        out[f"pump_{vout:g}v_ua"] = current * 1e6

    # model
    pump = lunboost.fit_pump(vdd, PUMP_VOUTS, currents)
    output = lunboost.Output(capacitance=COUT + output_wire() + divider["cin_pf"] * 1e-12, load=ILOAD,
                             divider_conductance=divider["divider_ua"] * 1e-6 / (VREF / 0.25))
    loop = lunboost.Loop(ratio=divider["ratio"], trip=trip, delay=out["resolve_ns"] * 1e-9,
                         noise=out["noise_estimate_mv"] * 1e-3)
    out["kick_v"] = pump.kick
    out["alpha"] = pump.kick / np.mean(rails)
    out["voc_v"] = pump.open_circuit
    out["rout_kohm"] = pump.rout * 1e-3
    out["current_limit_ua"] = pump.current_limit * 1e6

    # mismatch loop, for the yield at 1.08 V only
    if yielding:
        trips, ratios = [], []
        for seed in MISMATCH_SEEDS:
            sample_header = work / f"mismatch{seed}.spice"
            sample_header.write_text(mismatch_header(header, seed))
            sample = runner.run(f"mismatch{seed}", comparator_deck(0.012, 0.001, False, divider["ratio"]),
                                trip_names, header=sample_header)
            trips.append(comparator_trip(sample))
            ratios.append(sample["fb_hold_v"] / sample["vout_hold_v"])
        out["offset_sigma_mv"] = np.std(trips, ddof=1) * 1e3
        out["ratio_sigma_pct"] = np.std(ratios, ddof=1) / np.mean(ratios) * 100

    rise = lunboost.rise_time(pump, output, start, enable["enable_delay_ns"] * 1e-9, RISE_TARGET)
    rng = np.random.default_rng(YIELD_SEED)
    average, ripple = lunboost.regulate(pump, output, loop, rng, 0.0, 0.0)
    out["rise_us"] = rise * 1e6
    out["vout_avg_v"] = average[0]
    out["ripple_mv"] = ripple[0] * 1e3
    if yielding:
        out["yield_pct"] = lunboost.yield_pct(pump, output, loop, rise, bounds, YIELD_SAMPLES, YIELD_SEED,
                                              out["offset_sigma_mv"] * 1e-3, out["ratio_sigma_pct"] * 1e-2)

    # transistor rise at the corner's own supply only
    if nominal:
        transistor = runner.run("rise", rise_deck(), ["rise_transistor_us"])
        out["rise_transistor_us"] = transistor["rise_transistor_us"]
        out["rise_error_pct"] = 100 * abs(out["rise_us"] - out["rise_transistor_us"]) / out["rise_transistor_us"]

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    groups = {}
    for name, seconds in runner.cpu.items():
        group = re.sub(r"\d+$", "", name) if name.startswith("mismatch") else name
        groups[group] = groups.get(group, 0.0) + seconds
    for name, seconds in groups.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(runner.cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, lunboost.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
