"""Ullvar analytic model: read access, write time, sense offset and margin spread.

Every parameter is measured on the block testbenches of model/bench.py at one corner. Times
are in seconds, voltages in volts, currents in amperes and capacitances in farads.
"""

import math

import numpy as np
from scipy.stats import norm

# A read counts as failed when the split at SAE is under this many offset sigmas.
SENSE_SIGMAS = 6.0
CELLS = 256


class ModelError(ValueError):
    pass


def _curve(voltage, value, name):
    voltage = np.asarray(voltage, dtype=float)
    value = np.asarray(value, dtype=float)
    if voltage.ndim != 1 or voltage.size < 2 or voltage.shape != value.shape:
        raise ModelError(f"{name}: needs two equal vectors of two or more points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(value))):
        raise ModelError(f"{name}: holds a value that is not a number")
    order = np.argsort(voltage)
    voltage, value = voltage[order], value[order]
    if np.any(np.diff(voltage) <= 0):
        raise ModelError(f"{name}: repeats a voltage")
    return voltage, value


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, got {value!r}")
    return value


# Bitline split

def discharge_curve(c_bl, voltage, current, start):
    """Time for a bitline that starts at `start`, discharged by a cell whose current at each
    bitline voltage is given, to fall to each level: C_BL times the integral of dV / I(V)."""
    c_bl = _positive(c_bl, "the bitline capacitance")
    voltage, current = _curve(voltage, current, "the cell current")
    if not voltage[0] <= start <= voltage[-1] + 1e-9:
        raise ModelError(f"the bitline starts at {start:.3f} V, outside the cell's sweep")
    if np.any(current <= 0):
        raise ModelError("the cell current must be positive over its sweep")
    levels = np.concatenate(([start], voltage[voltage < start][::-1]))
    amps = np.interp(levels, voltage, current)
    steps = -np.diff(levels)
    times = np.concatenate(([0.0], np.cumsum(c_bl * steps * 0.5 * (1 / amps[1:] + 1 / amps[:-1]))))
    return times, levels


def discharge(c_bl, voltage, current, start, duration):
    """Drop of the bitline after `duration` at the cell's full current."""
    times, levels = discharge_curve(c_bl, voltage, current, start)
    if duration <= 0:
        return 0.0
    if duration > times[-1]:
        raise ModelError("the bitline falls below the cell current's sweep")
    return start - float(np.interp(duration, times, levels))


def word_line(time, rise, fall, vdd):
    """Word-line voltage as straight edges through the measured 10% and 90% points."""
    (up_10, up_90), (down_90, down_10) = rise, fall
    if not up_10 < up_90 <= down_90 < down_10:
        raise ModelError("the word line's edges are out of order")
    up_slope = 0.8 * vdd / (up_90 - up_10)
    down_slope = 0.8 * vdd / (down_10 - down_90)
    rising = 0.1 * vdd + up_slope * (np.asarray(time, dtype=float) - up_10)
    falling = 0.9 * vdd - down_slope * (np.asarray(time, dtype=float) - down_90)
    return np.clip(np.minimum(rising, falling), 0.0, vdd)


def _charge_times(rise, fall, end, vdd, gate_voltage, gate_current, points):
    """Time grid from the word line's start to `end`, and at each point the time that the cell
    at its full current would need for the charge drawn so far: the integral of
    I(V_WL(t)) / I(VDD)."""
    gate_voltage, gate_current = _curve(gate_voltage, gate_current, "the cell current against the word line")
    full = float(np.interp(vdd, gate_voltage, gate_current))
    if full <= 0:
        raise ModelError("the cell draws no current with the word line at VDD")
    up_10, up_90 = rise
    start = up_10 - (up_90 - up_10) / 8
    time = np.linspace(start, max(end, start), points)
    share = np.clip(np.interp(word_line(time, rise, fall, vdd), gate_voltage, gate_current) / full, 0.0, None)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (share[1:] + share[:-1]) * np.diff(time))))
    return time, charge


def effective_time(rise, fall, sae, vdd, gate_voltage, gate_current, points=4001):
    """Charge the cell draws through the word line's edges until SAE, as time at full current."""
    return float(_charge_times(rise, fall, sae, vdd, gate_voltage, gate_current, points)[1][-1])


def split_at_sae(c_bl, voltage, current, leakage, vdd, rise, fall, sae, gate_voltage, gate_current,
                 tau=0.0, floor=0.0, points=4001):
    """Split at the sense amplifier when SAE rises.

    The read cell discharges its bitline while the word line is open (through its edges, and
    only until SAE if SAE comes first). The sense line follows the bitline through the read
    mux with the time constant tau, and no lower than the mux's floor, where its PMOS turns
    off. The other side loses the leakage of the 15 unselected cells, which hold the
    opposite value.
    """
    if tau < 0 or not floor < vdd:
        raise ModelError("the mux's time constant must not be negative, nor its floor above VDD")
    time, charge = _charge_times(rise, fall, sae, vdd, gate_voltage, gate_current, points)
    if charge[-1] <= 0:
        return 0.0
    times, levels = discharge_curve(c_bl, voltage, current, vdd)
    if charge[-1] > times[-1]:
        raise ModelError("the bitline falls below the cell current's sweep")
    bitline = np.interp(charge, times, levels)

    sense = np.empty_like(bitline)
    sense[0] = bitline[0]
    decay = np.exp(-np.diff(time) / tau) if tau > 0 else np.zeros(time.size - 1)
    for i, factor in enumerate(decay):
        sense[i + 1] = max(bitline[i + 1] + (sense[i] - bitline[i + 1]) * factor, floor)
    return vdd - sense[-1] - 15 * leakage * max(sae - rise[0], 0.0) / c_bl


# Sense amplifier

def fit_regeneration(splits, delays):
    """Fit SAE-to-output delay = t0 + tau * ln(1 V / split) to measured points."""
    splits = np.asarray(splits, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if splits.ndim != 1 or splits.size < 2 or splits.shape != delays.shape:
        raise ModelError("the regeneration fit needs two or more splits with a delay each")
    if np.any(splits <= 0) or not np.all(np.isfinite(delays)):
        raise ModelError("the regeneration fit needs positive splits and finite delays")
    tau, t0 = np.polyfit(np.log(1.0 / splits), delays, 1)
    if tau <= 0:
        raise ModelError("the amplifier does not slow down as the split shrinks")
    return float(t0), float(tau)


def regeneration(split, t0, tau):
    if split <= 0:
        raise ModelError("a split of zero or less does not resolve")
    return t0 + tau * math.log(1.0 / split)


def offset_sigma(sensitivities, vth_sigmas):
    """Input-referred offset sigma: every device's threshold sigma times the offset that one
    volt of its threshold shift gives, added in power."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    vth_sigmas = np.asarray(vth_sigmas, dtype=float)
    if sensitivities.shape != vth_sigmas.shape or sensitivities.size == 0:
        raise ModelError("one threshold sigma is needed for every sensitivity")
    if np.any(vth_sigmas < 0) or not np.all(np.isfinite(sensitivities)):
        raise ModelError("threshold sigmas must be positive and sensitivities finite")
    return float(np.sqrt(np.sum((sensitivities * vth_sigmas) ** 2)))


def threshold_spread(gate_voltage, currents, target):
    """Threshold sigma of one device shape from mismatched copies swept together: each copy's
    threshold is the gate voltage at which it carries the target current (interpolated in
    log current), and the sigma is their spread."""
    gate_voltage = np.asarray(gate_voltage, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[0] != gate_voltage.size or currents.shape[1] < 10:
        raise ModelError("the mismatch sweep needs ten or more copies over one gate sweep")
    order = np.argsort(gate_voltage)
    gate_voltage, currents = gate_voltage[order], currents[order]
    thresholds = []
    for copy in currents.T:
        above = np.nonzero(copy >= target)[0]
        if above.size == 0 or above[0] == 0 or np.any(copy[above[0]:] < target):
            raise ModelError("a copy's current does not rise through the target once over the sweep")
        low, high = above[0] - 1, above[0]
        share = math.log(target / copy[low]) / math.log(copy[high] / copy[low])
        thresholds.append(gate_voltage[low] + share * (gate_voltage[high] - gate_voltage[low]))
    return float(np.std(thresholds, ddof=1))


# Read access

def read_access(taps, bitline, sense, output, offset):
    """Clock to Q of a read, and the split at SAE.

    taps: clock to the word line's 10% and 90% points, rising and falling, and to SAE (s)
    bitline: c_bl, voltage, current, leakage, vdd, the cell current against the word line, and
        the read mux's time constant (tau) and the lowest level that it passes (floor)
    sense: t0 and tau of the regeneration, for each data value
    output: SA output to Q, for each data value
    Returns (access, split, failed); a read fails when its split is under six offset sigmas.
    """
    split = split_at_sae(bitline["c_bl"], bitline["voltage"], bitline["current"], bitline["leakage"],
                         bitline["vdd"], taps["rise"], taps["fall"], taps["sae"],
                         bitline["gate_voltage"], bitline["gate_current"], bitline["tau"], bitline["floor"])
    if split < SENSE_SIGMAS * offset:
        return None, split, True
    latest = max(regeneration(split, *sense[value]) + output[value] for value in sorted(sense))
    return taps["sae"] + latest, split, False


def access_error_pct(model_access, transistor_access):
    transistor_access = _positive(transistor_access, "the transistor access time")
    return 100.0 * abs(_positive(model_access, "the model access time") - transistor_access) / transistor_access


# Write

def switching_threshold(voltage, answer):
    """Input voltage at which an inverter's output equals its input (the cell's trip)."""
    voltage, answer = _curve(voltage, answer, "the inverter sweep")
    gap = answer - voltage
    below = np.nonzero(gap <= 0)[0]
    if gap[0] <= 0 or below.size == 0 or np.any(gap[below[0]:] > 0):
        raise ModelError("the inverter sweep must cross its input once, from above")
    i = below[0] - 1
    return float(voltage[i] + gap[i] / (gap[i] - gap[i + 1]) * (voltage[i + 1] - voltage[i]))


def write_time(c_node, voltage, net_current, vdd, trip):
    """Time for the pass gate to pull the high node from VDD to the trip point of the other
    inverter, against the pull-up: C_node times the integral of dV / (I_pass - I_up).
    Returns None when the net current reverses, so that the node stalls above the trip."""
    c_node = _positive(c_node, "the node capacitance")
    voltage, net_current = _curve(voltage, net_current, "the write current")
    if not voltage[0] <= trip < vdd <= voltage[-1] + 1e-9:
        raise ModelError("the write current's sweep must span the trip point to VDD")
    inside = (voltage >= trip) & (voltage <= vdd)
    levels = np.concatenate(([trip], voltage[inside], [vdd]))
    amps = np.interp(levels, voltage, net_current)
    if np.any(amps <= 0):
        return None
    return float(np.trapezoid(c_node / amps, levels))


def write_from_word_line(rise, vdd, flip_voltage, flip_time):
    """Word line at 50% to the written cell flipped: the word line climbs on to the voltage at
    which the cell flips statically, and the pass gate then pulls the node over in flip_time."""
    up_10, up_90 = rise
    if not (up_10 < up_90 and 0 < flip_voltage <= vdd):
        raise ModelError("the word line's rise or the flip voltage is out of range")
    climb = (flip_voltage - 0.5 * vdd) / (0.8 * vdd) * (up_90 - up_10)
    return climb + flip_time


# Margin spread

def margin_sigma(sensitivities, vth_sigmas):
    """Sigma of a margin from the six devices' threshold sigmas and its sensitivity to each."""
    return offset_sigma(sensitivities, vth_sigmas)


def failure_probability(mean, sigma, cells=CELLS):
    """Distance in sigmas, one cell's probability of a margin below zero, and the probability
    that any of the macro's cells has one (log10, so that deep tails stay readable)."""
    mean = float(mean)
    sigma = _positive(sigma, "the margin sigma")
    distance = mean / sigma
    log_cell = norm.logsf(distance) / math.log(10)
    # 1 - (1 - p)^n, kept in logs for small p
    p_cell = 10.0 ** log_cell
    p_macro = -math.expm1(cells * math.log1p(-p_cell)) if p_cell < 1 else 1.0
    # below the smallest float, n p is exact enough
    log_macro = math.log10(p_macro) if p_macro > 0 else log_cell + math.log10(cells)
    return distance, log_cell, log_macro
