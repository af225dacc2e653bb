"""Fit of the real-number model's parameters to block runs of the transistor circuit."""

import math

import numpy as np

from reclatch import post
from reclatch.post import MeasurementError

CLASS_E_POWER = 1.365
CLASS_E_SHUNT = 0.685
WINDOW_PERIODS = 8

# When every decision of a side agrees, the decisions bound its offset from
# one side only, and the offset is put this far beyond the bound.
ONE_SIDED_MARGIN_PCT = 10.0

# Decisions needed to fit the detector
MIN_DECISIONS = 3

# The model's output must hold within this over the last quarter of its trace
FLAT_DB = 0.05

# Parameters the model reads, in the order they are written
PARAMETERS = (
    "vdd", "f0_ghz", "r_load_ohm", "c_opt_pf",
    "c0_p_pf", "c0_n_pf", "c_step_p_pf", "c_step_n_pf",
    "loss_db", "vdd_fit", "loss_vdd_db_per_v", "loss_c1_db_per_pf", "loss_c2_db_per_pf2",
    "feed_loss_db", "feed_loss_vdd_db_per_v", "feed_loss_c1_db_per_pf", "feed_loss_c2_db_per_pf2",
    "driver_mw", "driver_vdd_exponent",
    "von_opt_pct", "von_vdd_pct_per_v", "von_slope_pct_per_pf", "von_curve_pct_per_pf2",
    "tau_drain_ns", "delay_ns", "tau_bias_ns", "tau_env_ns", "env_bias_exponent",
    "threshold_pct", "offset_p_pct", "offset_n_pct",
)


# Class-E set

def side_power_mw(vdd, r_load_ohm):
    """Ideal Class-E output power of one side into r_load_ohm."""
    return CLASS_E_POWER * vdd ** 2 / r_load_ohm * 1e3


def optimum_shunt_pf(r_load_ohm, frequency_hz=post.CARRIER_HZ):
    return CLASS_E_SHUNT / (2 * math.pi * frequency_hz * r_load_ohm) * 1e12


def loss_db(power_mw, vdd, r_load_ohm):
    """Loss of a two-side power against the ideal 2 x 1.365 VDD^2 / R."""
    if power_mw <= 0:
        raise MeasurementError(f"power {power_mw:.4g} mW is not positive")
    return -10 * math.log10(power_mw / (2 * side_power_mw(vdd, r_load_ohm)))


# Bank capacitance and load from the AC run

def drain_capacitance(traces):
    """Capacitance of each drain per code and the load resistance of one side.

    The drains are driven by +1 A and -1 A, so the admittance of side p is
    1 / v(drain_p) and that of side n is -1 / v(drain_n). The load is the
    parallel resistance of the balun-match alone, the mean of its two sides.
    """
    frequency = traces["frequency"]
    codes = np.rint(traces["bank_code"]).astype(int)
    if sorted(codes.tolist()) != list(post.CODES):
        raise MeasurementError(f"bank run holds codes {codes.tolist()}, not 0 to 15 once each")
    if not np.allclose(frequency, post.CARRIER_HZ, rtol=1e-6):
        raise MeasurementError("bank run is not at the carrier")
    omega = 2 * math.pi * post.CARRIER_HZ

    order = np.argsort(codes)
    capacitance = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        voltage = sign * (traces[f"drain_{side}_re"] + 1j * traces[f"drain_{side}_im"])
        if np.any(voltage == 0):
            raise MeasurementError(f"drain_{side} reads zero in the bank run")
        capacitance[side] = (1 / voltage).imag[order] / omega * 1e12

    resistance = []
    for side, sign in (("p", 1.0), ("n", -1.0)):
        impedance = sign * complex(traces[f"match_{side}_re"][0], traces[f"match_{side}_im"][0])
        if impedance.real <= 0:
            raise MeasurementError(f"balun-match side {side} has no positive resistance")
        resistance.append(abs(impedance) ** 2 / impedance.real)
    return codes[order], capacitance, float(np.mean(resistance))


def bank_line(codes, capacitance_pf):
    """c0 and c_step of C(code) = c0 + code * c_step, and the largest residual."""
    step, c0 = np.polyfit(codes, capacitance_pf, 1)
    if step <= 0:
        raise MeasurementError(f"drain capacitance does not grow with the code (step {step * 1e3:.3g} fF)")
    residual = np.abs(capacitance_pf - (c0 + step * codes)).max()
    return float(c0), float(step), float(residual)


def quadratic(x, y):
    """Coefficients a0, a1, a2 of y = a0 + a1 x + a2 x^2."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.unique(np.round(x, 9)).size < 3:
        raise MeasurementError("a quadratic needs three distinct points")
    a2, a1, a0 = np.polyfit(x, y, 2)
    return float(a0), float(a1), float(a2)


# Figures of a transient run at held codes

def window_figures(traces, vdd, start, stop, threshold):
    """Output, supply and feed power and both turn-on voltages over [start, stop]."""
    time = traces["time"]
    notes = []
    pout, _ = post.carrier_power(traces, start, stop, notes)
    figures = {
        "pout_mw": pout * 1e3,
        "pdc_mw": vdd * post.time_mean(time, traces["idd"], start, stop) * 1e3,
        "feed_mw": vdd * post.time_mean(time, traces["ifeed"], start, stop) * 1e3,
    }
    if figures["pdc_mw"] <= 0 or not 0 < figures["feed_mw"] < figures["pdc_mw"]:
        raise MeasurementError(
            f"supply {figures['pdc_mw']:.4g} mW and feed {figures['feed_mw']:.4g} mW are not 0 < feed < supply")
    for side in "pn":
        instants, values = post.turn_ons(traces, side, threshold)
        inside = (instants >= start) & (instants <= stop)
        if not inside.any():
            raise MeasurementError(f"gate_{side} never turns on between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
        figures[f"von_{side}_pct"] = 100 * values[inside].mean() / vdd
    return figures


def code_figures(traces, vdd, codes):
    """window_figures over the last periods of each held code, keyed by code."""
    intervals = post.held_intervals(traces["time"], traces["code"], required=codes)
    threshold = post.switch_threshold(traces)
    result = {}
    for code in codes:
        begin, end = intervals[code]
        start = end - WINDOW_PERIODS * post.PERIOD_S
        if start < begin:
            raise MeasurementError(f"code {code} is held for less than {WINDOW_PERIODS} periods")
        result[code] = window_figures(traces, vdd, start, end, threshold)
    return result, intervals


# Time constants

def first_order_tau(time_ns, values, before, after, taus_ns=None):
    """Time constant of values settling from before to after from time 0, by least squares."""
    if abs(before - after) == 0:
        raise MeasurementError("no step to fit a settling time to")
    taus = np.geomspace(0.01, 20.0, 400) if taus_ns is None else np.asarray(taus_ns)
    time_ns = np.asarray(time_ns, dtype=float)
    if time_ns.size < 2:
        raise MeasurementError("fewer than two samples after the step")
    share = (np.asarray(values, dtype=float) - after) / (before - after)
    error = ((np.exp(-time_ns[None, :] / taus[:, None]) - share[None, :]) ** 2).sum(axis=1)
    return float(taus[np.argmin(error)])


def wake_shape(time_ns, delay_ns, tau_bias_ns, tau_env_ns, exponent, step_ns=0.01):
    """Amplitude after en, normalised: the bias settles after a delay and the amplitude
    follows bias**exponent with tau_env. This is the recursion the model runs."""
    grid = np.arange(0.0, max(np.max(time_ns), 0.0) + 2 * step_ns, step_ns)
    bias = np.where(grid >= delay_ns, 1 - np.exp(-(grid - delay_ns) / tau_bias_ns), 0.0)
    target = bias ** exponent
    decay = math.exp(-step_ns / tau_env_ns)
    amplitude = np.empty_like(grid)
    level = 0.0
    for index, value in enumerate(target):
        level = value + (level - value) * decay
        amplitude[index] = level
    return np.interp(time_ns, grid, amplitude)


def fit_wake(time_ns, amplitude, segments=None, delays=None, tau_biases=None, tau_envs=None, exponents=None):
    """Wake of the envelope by least squares: amplitude = scale[segment] * wake_shape(time).

    segments labels each sample with the code held (0 to n-1), and each
    segment gets its own final amplitude, so a run that steps the code after
    the wake still shows the tail of a slow wake. Returns delay, tau_bias,
    tau_env, exponent and the final amplitude of each segment.
    """
    time_ns = np.asarray(time_ns, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    segments = np.zeros(time_ns.size, dtype=int) if segments is None else np.asarray(segments, dtype=int)
    if time_ns.size < 5 or segments.size != time_ns.size:
        raise MeasurementError("fewer than five envelope samples after en, or unlabelled samples")
    labels = np.unique(segments)
    if labels.tolist() != list(range(labels.size)):
        raise MeasurementError("segments must be labelled 0 to n-1")
    delays = np.arange(0.0, 15.0, 0.1) if delays is None else np.asarray(delays)
    tau_biases = np.geomspace(0.3, 300.0, 42) if tau_biases is None else np.asarray(tau_biases)
    tau_envs = np.geomspace(0.1, 10.0, 20) if tau_envs is None else np.asarray(tau_envs)
    exponents = np.array([0.15, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0]) if exponents is None else np.asarray(exponents)

    # Shapes from time zero on a grid, all parameter sets at once, then
    # shifted by each delay.
    step = 0.05
    grid = np.arange(0.0, time_ns.max() + 2 * step, step)
    tb, te, ex = np.meshgrid(tau_biases, tau_envs, exponents, indexing="ij")
    tb, te, ex = tb.ravel(), te.ravel(), ex.ravel()
    decay = np.exp(-step / te)
    shapes = np.empty((tb.size, grid.size))
    level = np.zeros(tb.size)
    for index, moment in enumerate(grid):
        target = (1 - np.exp(-moment / tb)) ** ex
        level = target + (level - target) * decay
        shapes[:, index] = level

    # The scale of each segment is solved in closed form for every shape.
    masks = [segments == label for label in labels]
    best = (math.inf, None)
    for delay in delays:
        shifted = time_ns - delay
        inside = shifted > 0
        model = np.zeros((tb.size, time_ns.size))
        if inside.any():
            position = shifted[inside] / step
            low = np.minimum(np.floor(position).astype(int), grid.size - 2)
            share = position - low
            model[:, inside] = shapes[:, low] * (1 - share) + shapes[:, low + 1] * share
        error = np.zeros(tb.size)
        scales = np.zeros((tb.size, labels.size))
        for label, mask in zip(labels, masks):
            part = model[:, mask]
            energy = (part ** 2).sum(axis=1)
            scale = np.where(energy > 0, (part * amplitude[mask]).sum(axis=1) / np.where(energy > 0, energy, 1), 0.0)
            scales[:, label] = scale
            error += ((part * scale[:, None] - amplitude[None, mask]) ** 2).sum(axis=1)
        index = int(np.argmin(error))
        if error[index] < best[0]:
            best = (error[index], (float(delay), float(tb[index]), float(te[index]), float(ex[index]),
                                   scales[index].copy()))
    return best[1]


# Detector

def detector_offset(von_pct, decisions, threshold_pct):
    """Offset that reproduces the decisions det = von > threshold + offset.

    With mixed decisions the offset sits midway between the highest von read
    low and the lowest read high. When they all agree it is put
    ONE_SIDED_MARGIN_PCT beyond the bound they give. Returns the offset, the
    number of decisions it reproduces and whether it is bounded on one side only.
    """
    von_pct = np.asarray(von_pct, dtype=float)
    decisions = np.asarray(decisions).astype(bool)
    if von_pct.size == 0 or von_pct.size != decisions.size:
        raise MeasurementError("no detector decisions to fit")
    high, low = von_pct[decisions], von_pct[~decisions]
    if low.size == 0:
        edge, one_sided = high.min() - ONE_SIDED_MARGIN_PCT, True
    elif high.size == 0:
        edge, one_sided = low.max() + ONE_SIDED_MARGIN_PCT, True
    else:
        # the cut that reproduces the most decisions, at a midpoint between neighbours
        levels = np.sort(von_pct)
        candidates = np.concatenate(([levels[0] - 1], (levels[:-1] + levels[1:]) / 2, [levels[-1] + 1]))
        agree = [(np.count_nonzero((von_pct > cut) == decisions), -abs(cut - np.median(levels)), cut)
                 for cut in candidates]
        edge, one_sided = max(agree)[2], False
    offset = float(edge - threshold_pct)
    reproduced = int(np.count_nonzero((von_pct > threshold_pct + offset) == decisions))
    return offset, reproduced, one_sided


def decisions(traces, vdd, threshold, after, least=MIN_DECISIONS):
    """Turn-on voltage at each CAL_CLK rise after `after`, per side, and the decision it led to.

    The turn-on voltage is that of the last turn-on before the edge, and the
    decision is read from det half a clock period after the edge. An edge with
    no turn-on in the period before it on either side is left out, since the
    drain has no turn-on voltage there, and fewer than `least` edges left fail.
    """
    time = traces["time"]
    edges = post.rising_crossings(time, traces["cal_clk"], vdd / 2)
    half = 8 * post.PERIOD_S
    edges = edges[(edges > after) & (edges + half <= time[-1])]
    turn_ons = {side: post.turn_ons(traces, side, threshold) for side in "pn"}

    def last_turn_on(side, edge):
        instants = turn_ons[side][0]
        before = np.nonzero((instants < edge) & (instants > edge - post.PERIOD_S * 1.5))[0]
        return before[-1] if before.size else None

    edges = np.array([edge for edge in edges if all(last_turn_on(side, edge) is not None for side in "pn")])
    if edges.size < least:
        raise MeasurementError(f"{edges.size} CAL_CLK rises with a turn-on before them, {least} are needed")
    result = {}
    for side in "pn":
        values = turn_ons[side][1]
        von = np.array([100 * values[last_turn_on(side, edge)] / vdd for edge in edges])
        det = np.array([np.interp(edge + half, time, traces[f"det_{side}"]) > vdd / 2 for edge in edges])
        result[side] = (von, det)
    return edges, result


def reference_pct(traces, vdd, edges):
    """Comparator reference referred to the drain through the divider's 1/8, at the edges, both sides."""
    time = traces["time"]
    before = edges - 20e-12
    return float(np.mean([100 * 8 * np.interp(before, time, traces[f"ref_{side}"]) / vdd for side in "pn"]))


# Wake time of the model

def wake_time(time_ns, pout_dbm, en_ns, tolerance_db=1.0):
    """Time from en until the output stays within tolerance_db of its last value."""
    time_ns = np.asarray(time_ns, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if time_ns.size < 2 or time_ns.size != pout_dbm.size:
        raise MeasurementError("the model trace has fewer than two samples")
    if not np.all(np.isfinite(pout_dbm)):
        raise MeasurementError("the model trace holds a value that is not a number")
    after = time_ns >= en_ns
    if not after.any():
        raise MeasurementError("the model trace ends before en")
    final = pout_dbm[-1]
    tail = time_ns >= time_ns[-1] - (time_ns[-1] - en_ns) / 4
    if np.any(np.abs(pout_dbm[tail] - final) > FLAT_DB):
        raise MeasurementError("the model output is still moving in the last quarter of its trace")
    outside = after & (np.abs(pout_dbm - final) > tolerance_db)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time_ns[last + 1] - en_ns)


# Parameter file

def write_parameters(path, parameters, comments=()):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {comment}" for comment in comments]
    for name in PARAMETERS:
        value = parameters[name]
        if not math.isfinite(value):
            raise MeasurementError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9g}")
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2 or text[0] not in PARAMETERS:
            raise MeasurementError(f"{path}: line {number} is not a known 'name value' pair")
        try:
            parameters[text[0]] = float(text[1])
        except ValueError:
            raise MeasurementError(f"{path}: line {number}: {text[1]!r} is not a number") from None
    return parameters
