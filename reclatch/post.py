"""Figures of the Reclatch transistor benches, computed from their saved traces."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

CARRIER_HZ = 2.44e9
PERIOD_S = 1.0 / CARRIER_HZ
LOAD_OHM = 50.0
DRIVE_W = 1e-3
WINDOW_PERIODS = 16
CODES = range(16)
FLOOR_DB = -300.0
SETTLE_FLOOR_DBM = 0.0

# Switch threshold: one 10 um by 0.5 um switch finger at 0.1 V drain (benches/common.spice)
FINGER_SQUARES = 10 / 0.5
THRESHOLD_A_PER_SQUARE = 100e-9


class MeasurementError(Exception):
    """A bench whose figures cannot be computed."""


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


# Trace files

class Traces:
    """Columns of one bench's trace file, checked for finite values as they are used."""

    def __init__(self, columns, source="traces", scale="time", advancing=True):
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
        self.source = str(source)
        self._checked = set()
        values = self[scale]
        if values.size < 2:
            raise MeasurementError(f"{self.source}: fewer than two rows")
        if not advancing:
            return
        if np.any(np.diff(values) < 0):
            row = int(np.argmax(np.diff(values) < 0)) + 1
            raise MeasurementError(f"{self.source}: {scale} goes backwards at data row {row + 1}")
        if values[-1] <= values[0]:
            raise MeasurementError(f"{self.source}: {scale} does not advance")

    def __getitem__(self, name):
        if name not in self.columns:
            names = " ".join(self.columns)
            raise MeasurementError(f"{self.source}: no column {name} (columns: {names})")
        values = self.columns[name]
        if name not in self._checked:
            bad = ~np.isfinite(values)
            if bad.any():
                row = int(np.argmax(bad)) + 1
                raise MeasurementError(f"{self.source}: {name} is {values[row - 1]} at data row {row}")
            self._checked.add(name)
        return values


def read_traces(path, scale="time", advancing=True):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    With advancing false the scale may repeat, as in a file appended to once
    for each run of a loop.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    numbered = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: empty file")
    header = numbered[0][1].split()
    if header[0] != scale:
        raise MeasurementError(f"{path}: header starts with {header[0]!r}, not {scale} (set wr_vecnames)")
    duplicates = sorted({name for name in header if header.count(name) > 1})
    if duplicates:
        raise MeasurementError(f"{path}: repeated column {duplicates[0]} (set wr_singlescale)")
    rows = numbered[1:]
    if not rows:
        raise MeasurementError(f"{path}: header only, no data rows")

    data = _parse_rows(path, rows, len(header))
    return Traces(dict(zip(header, data.T)), source=path.name, scale=scale, advancing=advancing)


def _parse_rows(path, rows, width):
    try:
        data = np.loadtxt([line for _, line in rows], dtype=float, comments=None, ndmin=2)
        if data.shape[1] == width:
            return data
    except ValueError:
        pass

    # Find the first bad line, so that the message can name it.
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, the header {width}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise MeasurementError(f"{path}: line {number}: {field!r} is not a number") from None
    raise MeasurementError(f"{path}: data rows cannot be parsed")


# Signal helpers

def last_window(time, duration):
    """Start and stop of the last `duration` seconds of the run."""
    stop = time[-1]
    start = stop - duration
    if start < time[0] - 1e-9 * duration:
        raise MeasurementError(
            f"run of {(stop - time[0]) * 1e9:.4g} ns is shorter than the {duration * 1e9:.4g} ns window")
    return max(start, time[0]), stop


def clip(time, values, start, stop):
    """Samples between start and stop, with both ends interpolated in."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((ends[:1], values[inside], ends[1:])))


def time_mean(time, values, start, stop):
    t, x = clip(time, values, start, stop)
    return np.trapezoid(x, t) / (stop - start)


def ac_power(time, values, start, stop):
    """Time-weighted mean square of values less their mean."""
    t, x = clip(time, values, start, stop)
    mean = np.trapezoid(x, t) / (stop - start)
    return np.trapezoid((x - mean) ** 2, t) / (stop - start)


def fourier(time, values, start, stop, frequency):
    """Complex Fourier coefficient at frequency over [start, stop], as a peak amplitude.

    The linear interpolant of the samples is integrated exactly, segment by
    segment, so coarse adaptive steps cost no accuracy beyond the interpolation.
    """
    t, x = clip(time, values, start, stop)
    step = np.diff(t)
    keep = step > 0
    step = step[keep]
    left, right = x[:-1][keep], x[1:][keep]
    s = -2j * math.pi * frequency
    phase_left = np.exp(s * t[:-1][keep])
    phase_right = np.exp(s * t[1:][keep])
    integral = ((right * phase_right - left * phase_left) / s
                - (right - left) * (phase_right - phase_left) / (step * s * s))
    return 2.0 * integral.sum() / (stop - start)


def rising_crossings(time, values, level):
    """Instants where values rise through level (a number or a trace), interpolated."""
    difference = values - level
    index = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    below, above = difference[index], difference[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-below) / (above - below)


def falling_crossings(time, values, level):
    return rising_crossings(time, -values, -np.asarray(level))


def time_above(time, values, level, start, stop):
    """Time within [start, stop] that the linear interpolant of values spends above level."""
    t, x = clip(time, values, start, stop)
    step = np.diff(t)
    left, right = x[:-1] - level, x[1:] - level
    both = (left > 0) & (right > 0)
    mixed = (left > 0) != (right > 0)
    share = np.where(mixed, np.maximum(left, right) / np.where(mixed, np.abs(right - left), 1.0), 0.0)
    return step[both].sum() + (step * share)[mixed].sum()


def first_rise(time, values, level, name):
    instants = rising_crossings(time, values, level)
    if instants.size == 0:
        raise MeasurementError(f"{name} never rises through {level:.4g} V")
    return instants[0]


def switch_threshold(traces):
    """Gate voltage at which the bench's switch finger carries 100 nA per square at 0.1 V drain.

    The finger's gate is ramped slowly through the run, so its drain current is read as a
    function of its gate voltage.
    """
    gate = traces["finger_g"]
    current = traces["finger_a"] / FINGER_SQUARES
    index = np.nonzero((current[:-1] < THRESHOLD_A_PER_SQUARE) & (current[1:] >= THRESHOLD_A_PER_SQUARE))[0]
    if index.size == 0:
        raise MeasurementError("finger_a never rises through 100 nA per square, so there is no threshold")
    first = index[0]
    below, above = current[first], current[first + 1]
    share = (THRESHOLD_A_PER_SQUARE - below) / (above - below)
    return gate[first] + share * (gate[first + 1] - gate[first])


def turn_ons(traces, side, threshold):
    """Instants where one side's gate rises through the switch threshold, and the drain voltage at each."""
    time = traces["time"]
    instants = rising_crossings(time, traces[f"gate_{side}"], threshold)
    return instants, np.interp(instants, time, traces[f"drain_{side}"])


def gate_figures(time, gate, threshold, start, stop):
    """Swing below and above the threshold, duty above it, and the slower of the 20 to 80% edges."""
    _, inside = clip(time, gate, start, stop)
    low, high = inside.min(), inside.max()
    duty = time_above(time, gate, threshold, start, stop) / (stop - start)

    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    edges = []
    for crossings in (rising_crossings, falling_crossings):
        first_level, second_level = (lower, upper) if crossings is rising_crossings else (upper, lower)
        firsts = crossings(time, gate, first_level)
        seconds = crossings(time, gate, second_level)
        seconds = seconds[(seconds > start) & (seconds <= stop)]
        durations = []
        for instant in seconds:
            before = firsts[firsts < instant]
            if before.size:
                durations.append(instant - before[-1])
        if not durations:
            raise MeasurementError("the gate makes no full 20 to 80% edge in the window")
        edges.append(np.mean(durations))
    return threshold - low, high - threshold, duty, max(edges)


def decibels(ratio, notes, name):
    """10 log10 of a power ratio, with an exact zero floored and noted."""
    if ratio > 0:
        return 10.0 * math.log10(ratio)
    if ratio == 0:
        notes.append(f"{name} has no power at all and is floored at {FLOOR_DB:g} dB")
        return FLOOR_DB
    raise MeasurementError(f"{name}: negative power ratio {ratio:g}")


def dbm(power_w, notes, name):
    return decibels(power_w / 1e-3, notes, name)


# Benches

def carrier_power(traces, start, stop, notes):
    """Fundamental and second harmonic at out, as power into the load and as a ratio in dB."""
    time, out = traces["time"], traces["out"]
    first = abs(fourier(time, out, start, stop, CARRIER_HZ))
    second = abs(fourier(time, out, start, stop, 2 * CARRIER_HZ))
    if first == 0:
        raise MeasurementError("out has no carrier in the window")
    return first ** 2 / (2 * LOAD_OHM), decibels((second / first) ** 2, notes, "h2_dbc")


def measure_tx(traces, vdd):
    notes = []
    time = traces["time"]
    start, stop = last_window(time, WINDOW_PERIODS * PERIOD_S)
    figures = {}

    # Power and efficiency
    pout, h2 = carrier_power(traces, start, stop, notes)
    pdc = vdd * time_mean(time, traces["idd"], start, stop)
    if pdc <= 0:
        raise MeasurementError(f"supply power {pdc * 1e3:.4g} mW is not positive (idd is drawn current)")
    feed = vdd * time_mean(time, traces["ifeed"], start, stop)
    if not 0 < feed < pdc:
        raise MeasurementError(
            f"drain feed power {feed * 1e3:.4g} mW is not between zero and the supply power {pdc * 1e3:.4g} mW")
    figures["pout_dbm"] = dbm(pout, notes, "pout_dbm")
    figures["h2_dbc"] = h2
    figures["pdc_mw"] = pdc * 1e3
    figures["pae_pct"] = 100 * (pout - DRIVE_W) / pdc
    figures["drain_efficiency_pct"] = 100 * pout / feed
    figures["driver_mw"] = (pdc - feed) * 1e3

    # Drain voltage at turn-on
    threshold = switch_threshold(traces)
    von = {}
    for side in "pn":
        instants, values = turn_ons(traces, side, threshold)
        inside = (instants >= start) & (instants <= stop)
        if not inside.any():
            raise MeasurementError(f"gate_{side} never rises through the switch threshold in the window")
        von[side] = values[inside].mean()
    figures["von_pct"] = 100 * max(abs(von["p"]), abs(von["n"])) / vdd
    figures["von_p_pct"] = 100 * von["p"] / vdd
    figures["von_n_pct"] = 100 * von["n"] / vdd
    figures["vpeak_v"] = max(clip(time, traces[f"drain_{side}"], start, stop)[1].max() for side in "pn")

    # Gate drive against the threshold, worse side
    gates = [gate_figures(time, traces[f"gate_{side}"], threshold, start, stop) for side in "pn"]
    figures["threshold_v"] = threshold
    figures["vg_sw_v"] = time_mean(time, traces["vg_sw"], start, stop)
    figures["gate_low_v"] = min(gate[0] for gate in gates)
    figures["gate_high_v"] = min(gate[1] for gate in gates)
    figures["gate_duty_pct"] = 100 * max((gate[2] for gate in gates), key=lambda duty: abs(duty - 0.5))
    figures["gate_edge_ps"] = max(gate[3] for gate in gates) * 1e12

    # Bank codes and search
    codes = {}
    for side in "pn":
        codes[side] = sum(int(traces[f"code_{side}{bit}"][-1] > vdd / 2) << bit for bit in range(4))
    figures["code_p"] = codes["p"]
    figures["code_n"] = codes["n"]
    enable = first_rise(time, traces["en"], vdd / 2, "en")
    done = rising_crossings(time, traces["done"], vdd / 2)
    done = done[done > enable]
    if done.size:
        figures["done_ns"] = (done[0] - enable) * 1e9
    else:
        notes.append("done never rose after en, so done_ns is not printed")
    works = done.size and all(1 <= code <= 14 for code in codes.values()) and figures["pout_dbm"] >= 10
    figures["works"] = int(works)
    return figures, notes


def held_intervals(time, code, required=CODES):
    """Longest interval over which each code is held, from the first to the last held sample."""
    nearest = np.rint(code)
    held = np.abs(code - nearest) < 0.25
    if np.any(held & ((nearest < CODES.start) | (nearest >= CODES.stop))):
        raise MeasurementError("code leaves the range 0..15")

    # Runs of equal held code, ramps between them excluded
    label = np.where(held, nearest, -1)
    edges = np.nonzero(np.diff(label) != 0)[0] + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [label.size])) - 1
    intervals = {}
    for first, last in zip(starts, stops):
        value = int(label[first])
        if value < 0:
            continue
        interval = (time[first], time[last])
        if value not in intervals or interval[1] - interval[0] > intervals[value][1] - intervals[value][0]:
            intervals[value] = interval
    missing = [code for code in required if code not in intervals]
    if missing:
        raise MeasurementError(f"code never holds {', '.join(map(str, missing))}")
    return intervals


def sampling_leads(traces, side, threshold, instants):
    """Time from the sampling switch's turn-off to each turn-on; negative when it samples late.

    The sampling switch turns off where its gate falls through the threshold above the tap.
    """
    time = traces["time"]
    offs = falling_crossings(time, traces[f"track_{side}"] - traces[f"tap_{side}"], threshold)
    leads = np.empty(instants.size)
    for index, instant in enumerate(instants):
        near = offs[np.abs(offs - instant) < PERIOD_S / 2]
        if near.size == 0:
            raise MeasurementError(f"the side {side} sampler does not turn off within half a period of a turn-on")
        leads[index] = instant - near[np.argmin(np.abs(near - instant))]
    return leads


def measure_sweep(traces, vdd):
    notes = []
    time = traces["time"]
    intervals = held_intervals(time, traces["code"])
    threshold = switch_threshold(traces)

    # Turn-ons in the second half of each held code
    von = {side: np.zeros(len(CODES)) for side in "pn"}
    sample = {side: np.zeros(len(CODES)) for side in "pn"}
    leads = []
    for side in "pn":
        instants, values = turn_ons(traces, side, threshold)
        readings = np.interp(instants + PERIOD_S / 2, time, traces[f"sample_{side}"])
        for code in CODES:
            begin, end = intervals[code]
            middle = (begin + end) / 2

            # The last turn-on of the run can fall within half a period of the end,
            # where the detector is never read: we leave it out.
            chosen = (instants >= middle) & (instants <= end) & (instants + PERIOD_S / 2 <= time[-1])
            if not chosen.any():
                raise MeasurementError(
                    f"gate_{side} never rises through the switch threshold in the second half of code {code}")
            von[side][code] = values[chosen].mean()
            sample[side][code] = readings[chosen].mean()
            leads.append(sampling_leads(traces, side, threshold, instants[chosen]))

    # Steps and reversals
    step = {side: np.diff(von[side]) for side in "pn"}
    figures = {"von_step_pct": 100 * max(np.abs(step[side]).max() for side in "pn") / vdd}
    reversals = 0
    for side in "pn":
        trend = np.sign(von[side][-1] - von[side][0])

        # With no trend at all every large step counts, since the curve turns back somewhere.
        against = np.sign(step[side]) != trend if trend != 0 else np.ones(step[side].size, dtype=bool)
        reversals += int(np.count_nonzero(against & (np.abs(step[side]) > 0.01 * vdd)))
    figures["von_reversals"] = reversals

    # Detector error and sampling instant
    figures["sample_error_pct"] = 100 * max(np.abs(sample[side] - von[side]).max() for side in "pn") / vdd
    leads = np.concatenate(leads)
    figures["sample_lead_min_ps"] = leads.min() * 1e12
    figures["sample_lead_max_ps"] = leads.max() * 1e12

    # Bracketing of zero
    for code in (CODES[0], CODES[-1]):
        nearer = min((von[side][code] for side in "pn"), key=abs)
        figures[f"von_code{code}_pct"] = 100 * nearer / vdd
    bracket = all(von[side][0] * von[side][-1] < 0 for side in "pn")
    figures["von_bracket"] = int(bracket)
    figures["threshold_v"] = threshold
    return figures, notes


def carrier_envelope(time, values, start, stop):
    """Carrier amplitude in each whole period from start to stop, with the period edges."""
    count = int((stop - start) / PERIOD_S + 1e-9)
    if count < 5:
        raise MeasurementError(f"only {count} carrier periods after en, 5 are needed")
    edges = start + PERIOD_S * np.arange(count + 1)
    envelope = np.array([abs(fourier(time, values, begin, end, CARRIER_HZ))
                         for begin, end in zip(edges[:-1], edges[1:])])
    return edges, envelope


def measure_start(traces, vdd):
    notes = []
    time = traces["time"]
    out = traces["out"]
    enable = first_rise(time, traces["en"], vdd / 2, "en")

    edges, envelope = carrier_envelope(time, out, enable, time[-1])
    final = envelope[-5:].mean()
    final_dbm = 10 * math.log10(final ** 2 / (2 * LOAD_OHM) / 1e-3) if final > 0 else -math.inf

    # An output below the drive level means the amplifier never woke, and an
    # envelope that holds still at nothing would settle at once.
    if final_dbm < SETTLE_FLOOR_DBM:
        raise MeasurementError(
            f"out ends at {final_dbm:.4g} dBm, under {SETTLE_FLOOR_DBM:g} dBm, so there is no envelope to settle")

    # Last period outside 1 dB
    outside = (envelope > final * 10 ** (1 / 20)) | (envelope < final * 10 ** (-1 / 20))
    if outside[-1]:
        notes.append("the envelope is still outside 1 dB of final at the end of the run")
        settle = time[-1] - enable
    elif outside.any():
        settle = edges[np.nonzero(outside)[0][-1] + 1] - enable
    else:
        settle = 0.0
    return {"settle_ns": settle * 1e9, "final_dbm": final_dbm}, notes


def measure_quiet(traces, kick_ns=20.0):
    notes = []
    time = traces["time"]
    out = traces["out"]
    diff = traces["diff"]
    figures = {}

    # Output power at every frequency
    start, stop = last_window(time, 10e-9)
    figures["pout_dbm"] = dbm(ac_power(time, out, start, stop) / LOAD_OHM, notes, "pout_dbm")

    # Ring decay after the kick
    if not math.isfinite(kick_ns):
        raise MeasurementError(f"kick time {kick_ns} is not a number")
    kick = kick_ns * 1e-9
    early = (kick + 0.2e-9, kick + 2.2e-9)
    late = (time[-1] - 5e-9, time[-1])
    if early[0] < time[0]:
        raise MeasurementError(f"kick at {kick_ns:g} ns is before the run starts")
    if late[0] < early[1]:
        raise MeasurementError(
            f"run ends at {time[-1] * 1e9:.4g} ns, and needs {(early[1] + 5e-9) * 1e9:.4g} ns "
            f"for the windows after the kick at {kick_ns:g} ns")
    ring = ac_power(time, diff, *early)
    if ring == 0:
        raise MeasurementError(f"diff does not move after the kick at {kick_ns:g} ns")
    figures["decay_db"] = decibels(ac_power(time, diff, *late) / ring, notes, "decay_db")
    return figures, notes


def measure_core(traces):
    notes = []
    start, stop = last_window(traces["time"], WINDOW_PERIODS * PERIOD_S)
    pout, _ = carrier_power(traces, start, stop, notes)
    return {"pout_dbm": dbm(pout, notes, "pout_dbm")}, notes


def measure_match(traces):
    """Drain impedances, balance and loss of the balun-match from an AC run with unit current drive.

    The differential copy takes +1 A into IN_P and -1 A into IN_N, the common copy +1 A into both.
    """
    frequency = traces["frequency"]
    rows = {}
    for harmonic in (1, 2, 3):
        found = np.nonzero(np.isclose(frequency, harmonic * CARRIER_HZ, rtol=1e-6))[0]
        if found.size != 1:
            raise MeasurementError(f"no single row at {harmonic * CARRIER_HZ / 1e9:.4g} GHz")
        rows[harmonic] = found[0]

    def voltage(name, harmonic):
        row = rows[harmonic]
        return complex(traces[f"{name}_re"][row], traces[f"{name}_im"][row])

    # At the carrier, differential
    z_p = voltage("diff_p", 1)
    z_n = -voltage("diff_n", 1)
    power_in = 0.5 * (z_p.real + z_n.real)
    power_out = 0.5 * abs(voltage("out", 1)) ** 2 / LOAD_OHM
    if power_in <= 0 or power_out <= 0:
        raise MeasurementError(f"input power {power_in:.4g} W and load power {power_out:.4g} W must be positive")
    figures = {"z_p_ohm": z_p.real, "x_p_ohm": z_p.imag, "z_n_ohm": z_n.real, "x_n_ohm": z_n.imag,
               "loss_db": 10 * math.log10(power_in / power_out)}

    # Balance at the harmonics
    second = [abs(voltage("common_p", 2)), abs(voltage("common_n", 2))]
    third = [abs(voltage("diff_p", 3)), abs(voltage("diff_n", 3))]
    if min(second) == 0 or min(third) == 0:
        raise MeasurementError("a drain impedance at a harmonic is zero")
    figures["z2_ratio"] = max(second) / min(second)
    figures["z3_ratio"] = max(third) / min(third)
    figures["z3_ohm"] = min(third)
    return figures, []


def measure_pd(traces):
    time = traces["time"]
    start, stop = last_window(time, 20e-9)
    return {"idd_ua": time_mean(time, traces["idd"], start, stop) * 1e6}, []


# Command line

BENCHES = ("tx", "sweep", "start", "quiet", "pd", "core", "match")


def format_value(value):
    if isinstance(value, (bool, int, np.integer)):
        return str(int(value))
    return f"{float(value) + 0.0:.7g}"


def _supply(argument):
    text = argument if argument is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasurementError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasurementError(f"supply voltage {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"supply voltage {text!r} is not positive")
    return vdd


def measure(bench, directory, vdd=None, kick_ns=20.0):
    """Read BENCH.txt from directory and return the bench's figures and notes."""
    if bench in ("tx", "sweep", "start"):
        vdd = _supply(vdd)
    traces = read_traces(Path(directory) / f"{bench}.txt", "frequency" if bench == "match" else "time")
    if bench == "tx":
        return measure_tx(traces, vdd)
    if bench == "sweep":
        return measure_sweep(traces, vdd)
    if bench == "start":
        return measure_start(traces, vdd)
    if bench == "quiet":
        return measure_quiet(traces, kick_ns)
    if bench == "pd":
        return measure_pd(traces)
    if bench == "core":
        return measure_core(traces)
    if bench == "match":
        return measure_match(traces)
    raise MeasurementError(f"unknown bench {bench}")


def main(argv=None):
    parser = _Parser(prog="python3 -m reclatch.post", description="Print the figures of one Reclatch bench.")
    parser.add_argument("bench", help=" ".join(BENCHES))
    parser.add_argument("--dir", help="folder of BENCH.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply voltage in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--kick-ns", type=float, default=20.0, help="time of the kick in the quiet bench")
    bench = None
    try:
        args = parser.parse_args(argv)
        bench = args.bench
        if args.bench not in BENCHES:
            raise MeasurementError(f"unknown bench {args.bench!r} (one of {' '.join(BENCHES)})")
        directory = args.dir if args.dir is not None else os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasurementError("no trace folder: give --dir or set SIGNOFF_DIR")
        figures, notes = measure(args.bench, directory, args.vdd, args.kick_ns)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except MeasurementError as error:
        where = f"reclatch.post {bench}" if bench else "reclatch.post"
        print(f"{where}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
