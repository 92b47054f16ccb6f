from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

STAGES = 5
CLOCK = 10e6
SLOT = 0.5 / CLOCK

# the knee is rounded over 2% of the current limit, so the fit sees a smooth curve
KNEE_SOFTNESS = 0.02
SETTLING_RATIO = 0.75


class ModelError(Exception):
    pass


def soft_min(x, y, softness):
    low = np.minimum(x, y)
    return low - softness * np.log1p(np.exp(-np.abs(x - y) / softness))


@dataclass(frozen=True)
class Pump:
    vdd: float
    kick: float
    rout: float
    current_limit: float

    @property
    def open_circuit(self):
        return self.vdd + STAGES * self.kick

    @property
    def stage_resistance(self):
        return self.rout / STAGES

    @property
    def stage_capacitance(self):
        # both branches' pumping capacitors, C = N/(2 f Rout) each
        return STAGES / (CLOCK * self.rout)

    def stage_current(self, excess):
        linear = np.maximum(excess, 0.0) / self.stage_resistance
        return np.maximum(soft_min(linear, self.current_limit, KNEE_SOFTNESS * self.current_limit), 0.0)

    def output_current(self, vout):
        return self.stage_current((self.open_circuit - np.asarray(vout, dtype=float)) / STAGES)


def fit_pump(vdd, vouts, currents):
    vouts = np.asarray(vouts, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if vouts.shape != currents.shape or len(vouts) < 3:
        raise ModelError("the pump fit needs at least three output voltages with one current each")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ModelError(f"pump currents must be positive: {currents}")

    order = np.argsort(vouts)
    vouts, currents = vouts[order], currents[order]
    if np.any(np.diff(currents) >= 0):
        raise ModelError(f"the pump current does not fall as the output rises: {currents}")
    slope = (currents[-2] - currents[-1]) / (vouts[-1] - vouts[-2])
    start = (max((vouts[-1] + currents[-1] / slope - vdd) / STAGES, 0.1), 1 / slope, currents.max())

    def residual(parameters):
        return Pump(vdd, *parameters).output_current(vouts) / currents - 1

    fit = least_squares(residual, start, x_scale=start, bounds=([0, 1e3, 1e-7], [5, 1e8, 1e-2]))
    if not fit.success:
        raise ModelError(f"pump fit failed: {fit.message}")
    return Pump(vdd, *fit.x)


@dataclass(frozen=True)
class Output:
    capacitance: float
    load: float
    divider_conductance: float

    def current(self, vout):
        # the bench load is 5 uA above a few hundred mV, as in the whole-circuit benches
        vout = np.asarray(vout, dtype=float)
        return self.load * np.tanh(np.maximum(vout, 0.0) / 0.2) + self.divider_conductance * vout


def rise_time(pump, output, start, delay, target, limit=100e-6):
    """Enable to the first crossing of target, with one state per stage output."""
    start = np.asarray(start, dtype=float)
    if start.shape != (STAGES,):
        raise ModelError(f"the rise needs {STAGES} starting stage voltages")

    def slope(_, nodes):
        inputs = np.concatenate(([pump.vdd], nodes[:-1]))
        currents = pump.stage_current(inputs + pump.kick - nodes)
        delivered = np.append(currents[1:], output.current(nodes[-1]))
        capacitance = np.append(np.full(STAGES - 1, pump.stage_capacitance), output.capacitance)
        return (currents - delivered) / capacitance

    def reached(_, nodes):
        return nodes[-1] - target
    reached.terminal = True
    reached.direction = 1

    if start[-1] >= target:
        return delay
    solution = solve_ivp(slope, (0.0, limit), start, events=reached, max_step=SLOT, rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise ModelError(f"rise integration failed: {solution.message}")
    if len(solution.t_events[0]) == 0:
        return np.inf
    return delay + solution.t_events[0][0]


@dataclass(frozen=True)
class Loop:
    ratio: float
    trip: float
    delay: float
    noise: float

    def threshold(self, offset=0.0, ratio_error=0.0):
        return (self.trip + offset) / (self.ratio * (1 + ratio_error))


def regulate(pump, output, loop, rng, offsets, ratio_errors, slots=400, settle=100):
    """Average output and peak-to-peak ripple of skip-mode regulation, one column per sample."""
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    ratio_errors = np.atleast_1d(np.asarray(ratio_errors, dtype=float))
    threshold = loop.threshold(offsets, ratio_errors)
    if loop.delay >= SLOT:
        raise ModelError("the comparator resolves more than one slot after its strobe")
    lag = loop.delay

    vout = threshold.copy()
    area = np.zeros_like(vout)
    low = np.full_like(vout, np.inf)
    high = np.full_like(vout, -np.inf)
    for slot in range(slots):
        fire = vout + rng.normal(0.0, loop.noise, vout.shape) < threshold
        before = vout - output.current(vout) * lag / output.capacitance
        after = before + fire * pump.output_current(before) * SLOT / output.capacitance
        end = after - output.current(after) * (SLOT - lag) / output.capacitance
        if slot >= settle:
            area += 0.5 * (vout + before) * lag + 0.5 * (after + end) * (SLOT - lag)
            low = np.minimum(low, np.minimum(before, end))
            high = np.maximum(high, np.maximum(vout, after))
        vout = end
    average = area / ((slots - settle) * SLOT)
    return average, high - low


def yield_pct(pump, output, loop, rise, limits, samples, seed, offset_sigma, ratio_sigma):
    rng = np.random.default_rng(seed)
    offsets = rng.normal(0.0, offset_sigma, samples)
    ratio_errors = rng.normal(0.0, ratio_sigma, samples)
    average, ripple = regulate(pump, output, loop, rng, offsets, ratio_errors)
    passed = ((average >= limits["vout_min"]) & (average <= limits["vout_max"])
              & (ripple <= limits["ripple_max"]) & (rise <= limits["rise_max"]))
    return 100.0 * np.count_nonzero(passed) / samples


def settled(windows):
    """Settled value of three period averages that decay by one exponential."""
    first, second, third = (float(w) for w in windows)
    older, newer = second - first, third - second
    if older == 0 or newer == 0 or np.sign(older) != np.sign(newer) or abs(newer) >= abs(older):
        return third
    # three periods cannot tell a slow decay from a drift, so the ratio is capped
    ratio = min(newer / older, SETTLING_RATIO)
    return third + newer * ratio / (1 - ratio)
