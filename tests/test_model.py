import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import lunboost  # noqa: E402
from lunboost import Loop, Output, Pump  # noqa: E402

CASES = ROOT / "tests/cases/model"


# pump equations

def test_open_circuit_and_output_resistance():
    pump = Pump(vdd=1.2, kick=1.0, rout=100e3, current_limit=1e-3)
    assert pump.open_circuit == pytest.approx(6.2)
    assert pump.output_current(4.2) == pytest.approx(20e-6, rel=1e-3)
    assert pump.output_current(6.2) == pytest.approx(0.0, abs=1e-12)
    assert pump.stage_capacitance == pytest.approx(5e-12)


def test_pump_never_conducts_backwards():
    pump = Pump(vdd=1.2, kick=1.0, rout=100e3, current_limit=1e-3)
    assert pump.output_current(7.0) == 0.0


def test_current_limit_holds_below_the_knee():
    pump = Pump(vdd=1.2, kick=1.0, rout=100e3, current_limit=30e-6)
    assert pump.output_current(1.0) == pytest.approx(30e-6, rel=0.01)
    assert pump.output_current(5.2) == pytest.approx(10e-6, rel=0.01)


def test_fit_recovers_known_pump():
    known = Pump(vdd=1.08, kick=0.95, rout=97e3, current_limit=32e-6)
    vouts = (2.0, 3.0, 4.0, 5.0)
    fitted = lunboost.fit_pump(1.08, vouts, known.output_current(np.array(vouts)))
    assert fitted.kick == pytest.approx(0.95, rel=0.01)
    assert fitted.rout == pytest.approx(97e3, rel=0.01)
    assert fitted.current_limit == pytest.approx(32e-6, rel=0.01)


def test_fit_takes_points_in_any_order():
    known = Pump(vdd=1.2, kick=0.97, rout=97e3, current_limit=33e-6)
    vouts = np.array((5.0, 2.0, 4.0, 3.0))
    fitted = lunboost.fit_pump(1.2, vouts, known.output_current(vouts))
    assert fitted.open_circuit == pytest.approx(known.open_circuit, abs=0.02)


@pytest.mark.parametrize("currents", [(30e-6, 20e-6, 0.0, 10e-6), (30e-6, 20e-6, float("nan"), 10e-6),
                                      (10e-6, 20e-6, 25e-6, 30e-6), (33e-6, 15e-6, 20e-6, 11e-6)])
def test_fit_rejects_bad_currents(currents):
    with pytest.raises(lunboost.ModelError):
        lunboost.fit_pump(1.2, (2.0, 3.0, 4.0, 5.0), currents)


# rise

def uniform_stages(pump, vout):
    return pump.vdd + (vout - pump.vdd) * np.arange(1, lunboost.STAGES + 1) / lunboost.STAGES


def test_rise_follows_rout_cout_on_a_large_output():
    # with 1 nF against 5 pF stages the ladder is one RC: t = Rout Cout ln((Voc - V0)/(Voc - V))
    pump = Pump(vdd=1.2, kick=1.0, rout=100e3, current_limit=1.0)
    output = Output(capacitance=1e-9, load=0.0, divider_conductance=0.0)
    start = uniform_stages(pump, 1.2)
    rise = lunboost.rise_time(pump, output, start, delay=0.4e-6, target=3.7, limit=1e-3)
    assert rise == pytest.approx(0.4e-6 + 100e3 * 1e-9 * math.log(2), rel=0.02)


def test_rise_at_the_current_limit():
    pump = Pump(vdd=1.2, kick=1.0, rout=100e3, current_limit=10e-6)
    output = Output(capacitance=1e-9, load=0.0, divider_conductance=0.0)
    rise = lunboost.rise_time(pump, output, uniform_stages(pump, 1.2), delay=0.0, target=2.2, limit=1e-3)
    assert rise == pytest.approx(1e-9 * 1.0 / 10e-6, rel=0.03)


def test_load_slows_the_rise():
    pump = Pump(vdd=1.2, kick=0.97, rout=97e3, current_limit=33e-6)
    start = [0.95, 0.71, 0.47, 0.23, 0.0]
    light = lunboost.rise_time(pump, Output(20.5e-12, 0.0, 0.0), start, 0.4e-6, 3.84)
    loaded = lunboost.rise_time(pump, Output(20.5e-12, 5e-6, 0.08e-6), start, 0.4e-6, 3.84)
    assert 3e-6 < light < loaded < 12e-6


def test_rise_that_never_arrives_is_infinite():
    pump = Pump(vdd=1.2, kick=0.5, rout=100e3, current_limit=1.0)
    output = Output(capacitance=20e-12, load=0.0, divider_conductance=0.0)
    assert lunboost.rise_time(pump, output, uniform_stages(pump, 1.2), 0.0, 3.84) == math.inf


# regulation

def packet_pump():
    # 20 uA at 3.99 V, nearly flat over the ripple: 50 mV packets into 20 pF
    return Pump(vdd=1.2, kick=200.0, rout=(1001.2 - 3.99) / 20e-6, current_limit=1.0)


def test_threshold_refers_trip_and_ratio_to_vout():
    loop = Loop(ratio=0.25, trip=1.0, delay=0.0, noise=0.0)
    assert loop.threshold() == pytest.approx(4.0)
    assert loop.threshold(offset=0.01) == pytest.approx(4.04)
    assert loop.threshold(ratio_error=0.01) == pytest.approx(4.0 / 1.01)


def test_regulation_known_packet_and_droop():
    # 50 mV packets and 10 mV of droop per slot: VOUT runs from 4.04 down to 3.99
    output = Output(capacitance=20e-12, load=4e-6, divider_conductance=0.0)
    loop = Loop(ratio=0.25, trip=1.0, delay=0.0, noise=0.0)
    average, ripple = lunboost.regulate(packet_pump(), output, loop, np.random.default_rng(1), 0.0, 0.0)
    assert ripple[0] == pytest.approx(0.050, abs=1e-3)
    assert average[0] == pytest.approx(4.015, abs=2e-3)


def test_offset_moves_the_output_up():
    # 9.25 mV of droop per slot, so no packet lands exactly on the threshold
    output = Output(capacitance=20e-12, load=3.7e-6, divider_conductance=0.0)
    loop = Loop(ratio=0.25, trip=1.0, delay=0.0, noise=0.0)
    average, _ = lunboost.regulate(packet_pump(), output, loop, np.random.default_rng(1),
                                   [-0.01, 0.0, 0.01], [0.0, 0.0, 0.0])
    assert average[2] - average[1] == pytest.approx(0.04, abs=3e-3)
    assert average[1] - average[0] == pytest.approx(0.04, abs=3e-3)


def test_late_comparator_is_refused():
    output = Output(capacitance=20e-12, load=4e-6, divider_conductance=0.0)
    loop = Loop(ratio=0.25, trip=1.0, delay=60e-9, noise=0.0)
    with pytest.raises(lunboost.ModelError):
        lunboost.regulate(packet_pump(), output, loop, np.random.default_rng(1), 0.0, 0.0)


def test_yield_counts_failures():
    output = Output(capacitance=20e-12, load=4e-6, divider_conductance=0.0)
    loop = Loop(ratio=0.25, trip=1.0, delay=0.0, noise=0.0)
    bounds = {"vout_min": 3.84, "vout_max": 4.16, "ripple_max": 0.15, "rise_max": 12e-6}
    good = lunboost.yield_pct(packet_pump(), output, loop, 5e-6, bounds, 200, 1, 0.002, 0.0016)
    wide = lunboost.yield_pct(packet_pump(), output, loop, 5e-6, bounds, 200, 1, 0.05, 0.0)
    slow = lunboost.yield_pct(packet_pump(), output, loop, 13e-6, bounds, 200, 1, 0.002, 0.0016)
    assert good == 100.0
    assert 20.0 < wide < 80.0
    assert slow == 0.0


# bench measurements

@pytest.mark.parametrize("decay", [0.5, -0.5])
def test_settled_value_of_an_exponential(decay):
    windows = [10.0 + 8.0 * abs(decay) ** k * np.sign(decay) for k in range(3)]
    assert lunboost.settled(windows) == pytest.approx(10.0, rel=1e-9)


def test_slow_decay_is_capped():
    # a ratio of 0.95 per period is taken as 0.75, so the correction is three times the last step
    windows = [10.0 + 8.0 * 0.95 ** k for k in range(3)]
    step = windows[2] - windows[1]
    assert lunboost.settled(windows) == pytest.approx(windows[2] + 3 * step, rel=1e-9)


def test_settled_keeps_a_growing_or_flat_sequence():
    assert lunboost.settled([10.0, 11.0, 13.0]) == 13.0
    assert lunboost.settled([10.0, 10.0, 10.0]) == 10.0


def test_slowest_resolution_either_order():
    assert bench.slowest({"resolve_fall_ns": 0.4, "resolve_rise_ns": 0.9}) == 0.9
    assert bench.slowest({"resolve_fall_ns": 0.9, "resolve_rise_ns": 0.4}) == 0.9


def test_trip_between_strobes():
    values = {"fb_before_v": 0.9995, "fb_after_v": 1.0005}
    assert bench.comparator_trip(values) == pytest.approx(1.0)
    with pytest.raises(bench.BenchError):
        bench.comparator_trip({"fb_before_v": 1.0005, "fb_after_v": 0.9995})


def test_figures_from_a_log():
    log = (CASES / "divider.log").read_text()
    values = bench.figures(log, ["ratio", "divider_ua", "cin_pf"])
    assert values["ratio"] == pytest.approx(0.2499443)
    assert values["divider_ua"] == pytest.approx(0.5698415)


@pytest.mark.parametrize("case", ["divider_missing.log", "divider_garbled.log", "divider_nan.log"])
def test_missing_or_garbled_figure_fails(case):
    with pytest.raises(bench.BenchError):
        bench.figures((CASES / case).read_text(), ["ratio", "divider_ua", "cin_pf"])


def test_mismatch_header_switches_sections_and_seed(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n.LIB dio_tt\n.ENDL dio_tt\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {library} mos_tt\n.lib {library} dio_tt\n.option seed=1 reltol=1e-4\n")
    text = bench.mismatch_header(header, 7)
    assert f".lib {library} mos_tt_mismatch" in text
    assert f".lib {library} dio_tt\n" in text
    assert "seed=7" in text and "seed=1 " not in text


def test_mismatch_header_without_seed_fails(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} mos_tt\n.option reltol=1e-4\n")
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header, 3)


def test_unknown_corner_fails():
    with pytest.raises(bench.BenchError):
        bench.nominal_vdd("nokit_corner")
    assert bench.nominal_vdd("slow") == pytest.approx(1.08)


def test_transistor_rise_only_in_the_corner_run():
    assert bench.corner_run(Path("spec/model/slow"), "slow", 1.08)
    assert not bench.corner_run(Path("spec/model/slow_vdd_1.08"), "slow", 1.08)
    assert not bench.corner_run(Path("spec/model/tt_vdd_1.08"), "tt", 1.08)
    assert bench.corner_run(Path("spec/model/tt"), "tt", 1.2)


# pump block bench

def pulse_edges(sources, node):
    match = re.search(rf"^v{node} \S+ 0 pulse\(0 \{{vdd\}} (\S+) (\S+) (\S+) (\S+) (\S+)\)$", sources, re.MULTILINE)
    delay, rise, fall, width, period = (float(value) for value in match.groups())
    return delay + rise / 2, delay + rise + width + fall / 2, period


def test_phase_sources_follow_the_generator_timing():
    rising = bench.Slot(0.5e-9, 8e-9, 14e-9, 16e-9)
    falling = bench.Slot(0.4e-9, 9e-9, 15.5e-9, 18e-9)
    sources = bench.phase_sources(bench.Phases(rising=rising, falling=falling))
    start, slot = bench.PHASE_START, bench.SLOT
    assert pulse_edges(sources, "pa") == pytest.approx((start + 14e-9, start + slot + 9e-9, 2 * slot))
    assert pulse_edges(sources, "pc") == pytest.approx((start + 16e-9, start + slot + 0.4e-9, 2 * slot))
    assert pulse_edges(sources, "pb") == pytest.approx((start + slot + 15.5e-9, start + 2 * slot + 8e-9, 2 * slot))
    assert pulse_edges(sources, "pd") == pytest.approx((start + slot + 18e-9, start + 2 * slot + 0.5e-9, 2 * slot))
    assert re.search(r"^xpa pa pas vdd vdd 0 sg13g2_and2_1$", sources, re.MULTILINE)
    assert re.search(r"^xpd pd pds vdd vdd 0 sg13g2_nand2_1$", sources, re.MULTILINE)


def test_turnoff_and_overlap_of_every_corner():
    for corner in ("tt", "slow", "fast"):
        phases = bench.phase_timing(corner)
        for slot in (phases.rising, phases.falling):
            assert 5e-9 < slot.main_rise - slot.main_fall < 9e-9
            assert 1e-9 < slot.aux_fall - slot.main_rise < 4e-9


def test_phase_timing_refuses_unknown_corner_and_wrong_order(monkeypatch):
    with pytest.raises(bench.BenchError):
        bench.phase_timing("slow_hot")
    swapped = bench.Slot(0.4e-9, 15e-9, 9e-9, 18e-9)
    monkeypatch.setitem(bench.PHASES, "tt", bench.Phases(rising=swapped, falling=swapped))
    with pytest.raises(bench.BenchError):
        bench.phase_timing("tt")


def test_core_preset_drops_the_phase_generator():
    kept = bench.core_preset(bench.PRESET.read_text())
    assert "xphasegen" not in kept
    assert ".ic v(xdut.xpump.xcore.s1)={vdd + stage}" in kept
    assert ".ic v(xdut.xpump.dc)=1.0" in kept


def test_core_preset_without_stage_voltages_fails():
    with pytest.raises(bench.BenchError):
        bench.core_preset("* phase generator only\n.ic v(xdut.xpump.xphasegen.ga)=0\n")
    with pytest.raises(bench.BenchError):
        bench.core_preset("")


def test_pump_deck_simulates_no_phase_generator():
    deck = bench.pump_deck(4.0, bench.phase_timing("tt"))
    assert "cp_phasegen" not in deck and "cp_pump" not in deck
    assert "xcore DA DB DC DD VDD VOUT VSS cp_core" in deck
    assert ".param vpreset=4.0" in deck
