"""Ullvar analytic model: read access, write time, sense offset and margin spread.

Every parameter is measured on the block testbenches of model/bench.py at one corner. Times
are in seconds, voltages in volts, currents in amperes and capacitances in farads.
"""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.stats import norm

# A read counts as failed when the split at SAE is under this many offset sigmas.
SENSE_SIGMAS = 6.0
CELLS = 256
UNSELECTED = 16         # cells on a bitline besides the read one: 15 main rows and the spare row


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


def mux_current(sense_voltage, bitline_voltage, current):
    """The read mux's current from the sense line into the bitline, as a function of both."""
    sense_voltage = np.asarray(sense_voltage, dtype=float)
    bitline_voltage = np.asarray(bitline_voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    for axis, name in ((sense_voltage, "sense-line"), (bitline_voltage, "bitline")):
        if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
            raise ModelError(f"the mux table's {name} voltages must rise, two or more of them")
    if current.shape != (sense_voltage.size, bitline_voltage.size) or not np.all(np.isfinite(current)):
        raise ModelError("the mux table needs a finite current for every pair of voltages")
    return RegularGridInterpolator((sense_voltage, bitline_voltage), current, bounds_error=False, fill_value=None)


def read_transient(c_bitline, c_sense, voltage, current, mux, vdd, rise, fall, end, gate_voltage, gate_current):
    """Bitline and sense line of the read side from the word line's rise until `end`.

    The cell draws w(t) I_cell(V_b) from the bitline, where w is its current at the word line's
    voltage over its current at VDD, and the read mux passes I_mux(V_s, V_b) from the sense
    line into the bitline:

        C_b dV_b/dt = I_mux(V_s, V_b) - w(t) I_cell(V_b)
        C_s dV_s/dt = -I_mux(V_s, V_b)

    Returns the time points, V_b and V_s.
    """
    c_bitline = _positive(c_bitline, "the bitline capacitance")
    c_sense = _positive(c_sense, "the sense-line capacitance")
    voltage, current = _curve(voltage, current, "the cell current")
    gate_voltage, gate_current = _curve(gate_voltage, gate_current, "the cell current against the word line")
    full = float(np.interp(vdd, gate_voltage, gate_current))
    if full <= 0:
        raise ModelError("the cell draws no current with the word line at VDD")
    (up_10, up_90), (down_90, down_10) = rise, fall
    if not up_10 < up_90 <= down_90 < down_10:
        raise ModelError("the word line's edges are out of order")
    start = up_10 - (up_90 - up_10) / 8
    if end <= start:
        return np.array([start]), np.array([vdd]), np.array([vdd])

    def slope(time, state):
        bitline, sense = state
        share = max(float(np.interp(word_line(time, rise, fall, vdd), gate_voltage, gate_current)) / full, 0.0)
        passed = float(mux((sense, bitline)))
        return [(passed - share * float(np.interp(bitline, voltage, current))) / c_bitline, -passed / c_sense]

    # a step longer than the word line's edges can jump over the cell's turn-on
    longest = min(up_90 - up_10, down_10 - down_90, end - start) / 4
    solution = solve_ivp(slope, (start, end), [vdd, vdd], method="LSODA", max_step=longest, rtol=1e-6, atol=1e-6)
    if not solution.success:
        raise ModelError(f"the read transient did not converge: {solution.message}")
    bitline, sense = solution.y
    if bitline.min() < voltage[0] - 1e-3:
        raise ModelError("the bitline falls below the cell current's sweep")
    return solution.t, bitline, sense


def split_at_sae(c_bitline, c_sense, voltage, current, mux, leakage, vdd, rise, fall, sae, gate_voltage,
                 gate_current):
    """Split at the sense amplifier when SAE rises: the read side's sense line from
    read_transient, against the other side, which loses only the leakage of the 16 unselected
    cells (the spare row's among them) that hold the opposite value."""
    _, _, sense = read_transient(c_bitline, c_sense, voltage, current, mux, vdd, rise, fall, sae,
                                 gate_voltage, gate_current)
    return vdd - sense[-1] - UNSELECTED * leakage * max(sae - rise[0], 0.0) / (c_bitline + c_sense)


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

def read_split(taps, bitline):
    """Split at SAE of the read that `taps` and `bitline` describe (as for read_access)."""
    return split_at_sae(bitline["c_bitline"], bitline["c_sense"], bitline["voltage"], bitline["current"],
                        bitline["mux"], bitline["leakage"], bitline["vdd"], taps["rise"], taps["fall"], taps["sae"],
                        bitline["gate_voltage"], bitline["gate_current"])


def read_access(taps, bitline, sense, output, offset):
    """Clock to Q of a read, and the split at SAE.

    taps: clock to the word line's 10% and 90% points, rising and falling, and to SAE (s)
    bitline: the bitline's and sense line's capacitances (c_bitline, c_sense), the cell current
        against the bitline (voltage, current) and against the word line, the mux table from
        mux_current (mux), leakage and vdd
    sense: t0 and tau of the regeneration, for each data value
    output: SA output to Q, for each data value
    Returns (access, split, failed); a read fails when its split is under six offset sigmas.
    """
    split = read_split(taps, bitline)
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


def any_cell(log_cell, cells=CELLS):
    """log10 of the probability that any of `cells` independent cells fails, 1 - (1 - p)^n,
    from one cell's log10 p."""
    p_cell = 10.0 ** log_cell
    # kept in logs for small p
    p_macro = -math.expm1(cells * math.log1p(-p_cell)) if p_cell < 1 else 1.0
    # below the smallest float, n p is exact enough
    return math.log10(p_macro) if p_macro > 0 else log_cell + math.log10(cells)


def failure_probability(mean, sigma, cells=CELLS):
    """Distance in sigmas, one cell's probability of a margin below zero, and the probability
    that any of the macro's cells has one (log10, so that deep tails stay readable)."""
    mean = float(mean)
    sigma = _positive(sigma, "the margin sigma")
    distance = mean / sigma
    log_cell = norm.logsf(distance) / math.log(10)
    return distance, log_cell, any_cell(log_cell, cells)


# Read margin

def read_split_sigma(sensitivities, vth_sigmas):
    """Sigma of the split at SAE from the read cell alone: each device's threshold sigma times
    the split that one volt of its shift moves, added in power."""
    return offset_sigma(sensitivities, vth_sigmas)


def read_failure_probability(split, split_sigma, offset_mean, offset_sigma, cells=CELLS):
    """Read margin of the worse data value in sigmas, and the log10 probability that one cell,
    and any of the macro's cells, fails a read of either value.

    A read fails when the amplifier's offset, counted against the data, exceeds the split. With
    split and offset normal and independent, the distance is the split less the offset's mean,
    over the root of the sum of both variances. The offset's mean hurts one data value and helps
    the other, and every cell must read both.
    """
    split, split_sigma, offset_mean = float(split), float(split_sigma), abs(float(offset_mean))
    if not (math.isfinite(split) and math.isfinite(offset_mean) and math.isfinite(split_sigma) and split_sigma >= 0):
        raise ModelError("the split and the offset's mean must be numbers, and the split sigma not negative")
    spread = math.hypot(split_sigma, _positive(offset_sigma, "the offset sigma"))
    worse = (split - offset_mean) / spread
    better = (split + offset_mean) / spread
    # a cell's two reads fail on offsets of opposite sign, so their probabilities add
    log_cell = float(np.logaddexp(norm.logsf(worse), norm.logsf(better))) / math.log(10)
    # The 32 cells of a bit share their amplifier and its offset, so they are not independent.
    # Deep in the tail a macro fails by one cell at a time, where n p holds. Nearer the mean the
    # figure is an estimate.
    return worse, log_cell, any_cell(log_cell, cells)
