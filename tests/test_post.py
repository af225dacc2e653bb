"""Tests of the bench figures on synthetic traces with known answers."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reclatch import post

F0 = 2.44e9
T0 = 1 / F0
VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+(\.\d*)?(e[+-]?\d+)?)$")


# Trace files

def grid(stop, per_period=100, seed=7):
    """Non-uniform time grid from 0 to stop, steps between 0.3 and 1.7 of nominal."""
    rng = np.random.default_rng(seed)
    nominal = T0 / per_period
    steps = rng.uniform(0.3, 1.7, size=int(stop / nominal * 1.2) + 10) * nominal
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.1 * nominal], stop)


def write(directory, bench, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(Path(directory) / f"{bench}.txt", "w") as file:
        file.write(" " + "".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(file, data, fmt="%.7e", delimiter="  ", newline=" \n")


def ramp(time, at, width=50e-12):
    """0 to VDD, crossing VDD/2 at `at`."""
    return VDD * np.clip((time - at) / width + 0.5, 0, 1)


class Result:
    def __init__(self, status, out, err):
        self.status = status
        self.err = err
        self.figures = {}
        self.notes = []
        for line in out.splitlines():
            if line.startswith("note:"):
                self.notes.append(line)
                continue
            match = FIGURE.match(line)
            assert match, f"not a figure line: {line!r}"
            self.figures[match.group(1)] = float(match.group(2))


def run(capsys, bench, directory, *extra, vdd=VDD):
    argv = [bench, "--dir", str(directory)] + (["--vdd", str(vdd)] if vdd is not None else []) + list(extra)
    status = post.main(argv)
    captured = capsys.readouterr()
    return Result(status, captured.out, captured.err)


def assert_fails(result, *words):
    assert result.status == 1
    assert result.figures == {} and result.notes == []
    lines = result.err.strip().splitlines()
    assert len(lines) == 1, result.err
    for word in words:
        assert word.lower() in lines[0].lower(), lines[0]


# Synthetic benches

def tx_columns(amplitude=2.5, second=0.0, idd=0.1, von=(0.1, -0.2), peak=(3.5, 3.2),
               gate=(0.9, 0.8), code=(5, 10), done_at=50e-9, en_at=2e-9, stop=60e-9):
    time = grid(stop)
    theta = 2 * math.pi * F0 * time
    columns = {
        "time": time,
        "out": 0.05 + amplitude * np.cos(theta + 0.3) + second * np.cos(2 * theta + 1.1),
        "idd": idd + 0.05 * np.sin(theta) + 0.4 * (time < 30e-9),
    }

    # Gate rises through vg_sw where the drain is at von, and falls where it peaks
    for index, side in enumerate("pn"):
        phase = theta - index * math.pi
        columns[f"drain_{side}"] = von[index] + (peak[index] - von[index]) * (1 - np.cos(phase)) / 2
        columns[f"gate_{side}"] = 0.9 + gate[index] * np.sin(phase)
    columns["vg_sw"] = np.full(time.size, 0.9)

    columns["en"] = ramp(time, en_at)
    columns["done"] = ramp(time, done_at) if done_at is not None else np.zeros(time.size)

    # Codes change late in the run, to the inverse of the one before
    for side, value in zip("pn", code):
        for bit in range(4):
            final = (value >> bit) & 1
            columns[f"code_{side}{bit}"] = VDD * np.where(time < 40e-9, 1 - final, final)
    return columns


def sweep_columns(von_p, von_n, error_p, error_n, sequence=range(16)):
    sequence = np.array(list(sequence))
    hold = 20 * T0
    offset = 0.25 * T0
    stop = offset + sequence.size * hold + 2 * T0
    time = grid(stop, per_period=80)
    theta = 2 * math.pi * F0 * time

    # Code steps with 20 ps ramps
    boundaries = offset + hold * np.arange(sequence.size)
    code = np.full(time.size, float(sequence[0]))
    for index in range(1, sequence.size):
        step = sequence[index] - sequence[index - 1]
        code += step * np.clip((time - boundaries[index]) / 20e-12, 0, 1)

    def held(at):
        index = np.clip(np.floor((at - offset) / hold), 0, sequence.size - 1).astype(int)
        late = (at - offset - index * hold) >= hold / 2
        return sequence[index], late

    columns = {"time": time}
    current, late = held(time)
    earlier, earlier_late = held(time - T0 / 2)
    for index, (side, von, error) in enumerate((("p", von_p, error_p), ("n", von_n, error_n))):
        phase = theta - index * math.pi

        # The first half of each code settles 0.3 V off, and its detector reads garbage
        level = np.asarray(von)[current] + np.where(late, 0.0, 0.3)
        columns[f"drain_{side}"] = level + 2.5 * (1 - np.cos(phase)) / 2
        columns[f"gate_{side}"] = 0.9 + 0.9 * np.sin(phase)
        reading = np.asarray(von)[earlier] + np.where(earlier_late, np.asarray(error)[earlier], 0.5)
        columns[f"sample_{side}"] = reading
    columns["vg_sw"] = np.full(time.size, 0.9)
    columns["code"] = code
    return {name: columns[name] for name in
            ("time", "drain_p", "drain_n", "gate_p", "gate_n", "vg_sw", "sample_p", "sample_n", "code")}


def sweep_values():
    codes = np.arange(16)
    von_p = -0.30 + 0.04 * codes
    von_p[8] = von_p[7] - 0.03
    von_n = 0.35 - 0.045 * codes
    von_n[4] = von_n[3] + 0.01
    error_p = np.full(16, 0.01)
    error_p[5] = 0.05
    error_n = np.full(16, -0.02)
    error_n[12] = -0.07
    return von_p, von_n, error_p, error_n


def start_columns(amplitudes, en_at=2e-9):
    """out is amplitudes[k] * sin over carrier period k after en, the last value held."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    stop = en_at + amplitudes.size * T0
    time = grid(stop)
    since = time - en_at
    period = np.clip(np.floor(since / T0), 0, amplitudes.size - 1).astype(int)
    out = np.where(since >= 0, amplitudes[period] * np.sin(2 * math.pi * F0 * since), 0.0)
    en = VDD * np.clip((time - en_at) / 50e-12 + 0.5, 0, 1)
    return {"time": time, "out": out, "en": en}


def quiet_columns(kick=20e-9, stop=40e-9, ring_end=3e-9):
    time = grid(stop, per_period=240)
    out = 0.3 + 0.01 * np.sin(2 * math.pi * 2.745e9 * time + 0.4)

    # A large first 0.2 ns after the kick, which the start window must skip
    since = time - kick
    amplitude = np.select([since < 0, since < 0.2e-9, since < ring_end], [0.0, 5.0, 1.0], 0.01)
    diff = 0.05 + amplitude * np.sin(2 * math.pi * 5e9 * since)
    return {"time": time, "out": out, "diff": diff}


def dbm(volts_peak):
    return 10 * math.log10(volts_peak ** 2 / 100 / 1e-3)


# Helpers

def test_fourier_on_coarse_non_uniform_grid():
    time = grid(16 * T0, per_period=64, seed=3)
    values = 0.7 + 1.3 * np.cos(2 * math.pi * F0 * time - 0.8) + 0.2 * np.sin(4 * math.pi * F0 * time)
    first = post.fourier(time, values, 0.0, 16 * T0, F0)
    second = post.fourier(time, values, 0.0, 16 * T0, 2 * F0)
    assert abs(first) == pytest.approx(1.3, rel=2e-3)
    assert np.angle(first) == pytest.approx(-0.8, abs=1e-2)
    assert abs(second) == pytest.approx(0.2, rel=6e-3)


def test_fourier_ignores_repeated_time_points():
    time = grid(16 * T0, seed=4)
    time = np.sort(np.concatenate((time, time[100:105])))
    values = np.cos(2 * math.pi * F0 * time)
    assert abs(post.fourier(time, values, 0.0, 16 * T0, F0)) == pytest.approx(1.0, rel=1e-3)


def test_rising_crossings_follow_a_moving_level():
    time = np.linspace(0, 10, 11)
    values = np.array([0, 2, 4, 6, 8, 10, 8, 6, 4, 2, 0], dtype=float)
    level = 1.0 + 0.5 * time
    assert post.rising_crossings(time, values, level) == pytest.approx([2 / 3])


# tx

def test_tx_power_harmonic_and_efficiency(tmp_path, capsys):
    write(tmp_path, "tx", tx_columns(amplitude=2.5, second=0.25))
    result = run(capsys, "tx", tmp_path)
    assert result.status == 0, result.err
    figures = result.figures
    assert figures["pout_dbm"] == pytest.approx(dbm(2.5), abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert figures["pdc_mw"] == pytest.approx(180.0, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (2.5 ** 2 / 100 - 1e-3) / 0.18, rel=3e-3)


def test_tx_second_harmonic_level(tmp_path, capsys):
    write(tmp_path, "tx", tx_columns(amplitude=2.0, second=0.1))
    result = run(capsys, "tx", tmp_path)
    assert result.figures["h2_dbc"] == pytest.approx(20 * math.log10(0.05), abs=0.05)


@pytest.mark.parametrize("von, worst", [((0.1, -0.2), -0.2), ((-0.3, 0.05), -0.3)])
def test_tx_von_takes_rising_edge_signed_and_worse_side(tmp_path, capsys, von, worst):
    write(tmp_path, "tx", tx_columns(von=von))
    figures = run(capsys, "tx", tmp_path).figures
    assert figures["von_p_pct"] == pytest.approx(100 * von[0] / VDD, abs=0.2)
    assert figures["von_n_pct"] == pytest.approx(100 * von[1] / VDD, abs=0.2)
    assert figures["von_pct"] == pytest.approx(100 * abs(worst) / VDD, abs=0.2)


@pytest.mark.parametrize("peak, gate, vpeak, gate_peak", [
    ((3.5, 3.2), (0.9, 0.8), 3.5, 1.7),
    ((3.1, 3.6), (0.7, 0.95), 3.6, 1.6),
])
def test_tx_peaks_pick_worse_side(tmp_path, capsys, peak, gate, vpeak, gate_peak):
    write(tmp_path, "tx", tx_columns(peak=peak, gate=gate))
    figures = run(capsys, "tx", tmp_path).figures
    assert figures["vpeak_v"] == pytest.approx(vpeak, abs=0.01)
    assert figures["gate_peak_v"] == pytest.approx(gate_peak, abs=0.01)


def test_tx_codes_done_and_works(tmp_path, capsys):
    write(tmp_path, "tx", tx_columns(code=(5, 10), en_at=2e-9, done_at=50e-9))
    figures = run(capsys, "tx", tmp_path).figures
    assert figures["code_p"] == 5
    assert figures["code_n"] == 10
    assert figures["done_ns"] == pytest.approx(48.0, abs=1e-3)
    assert figures["works"] == 1


def test_tx_without_done_prints_no_done_time(tmp_path, capsys):
    write(tmp_path, "tx", tx_columns(done_at=None))
    result = run(capsys, "tx", tmp_path)
    assert result.status == 0
    assert "done_ns" not in result.figures
    assert result.figures["works"] == 0
    assert result.figures["pout_dbm"] == pytest.approx(dbm(2.5), abs=0.01)
    assert any("done" in note for note in result.notes)


@pytest.mark.parametrize("code, amplitude", [((0, 7), 2.5), ((7, 15), 2.5), ((15, 7), 2.5), ((7, 7), 0.9)])
def test_tx_works_needs_codes_inside_bank_and_power(tmp_path, capsys, code, amplitude):
    write(tmp_path, "tx", tx_columns(code=code, amplitude=amplitude))
    figures = run(capsys, "tx", tmp_path).figures
    assert figures["code_p"] == code[0] and figures["code_n"] == code[1]
    assert figures["works"] == 0


def test_tx_works_at_the_power_and_code_limits(tmp_path, capsys):
    write(tmp_path, "tx", tx_columns(code=(1, 14), amplitude=1.01))
    figures = run(capsys, "tx", tmp_path).figures
    assert figures["pout_dbm"] >= 10
    assert figures["works"] == 1


def test_tx_ignores_unused_column_with_nan(tmp_path, capsys):
    columns = tx_columns()
    columns["spare"] = np.full(columns["time"].size, np.nan)
    write(tmp_path, "tx", columns)
    assert run(capsys, "tx", tmp_path).status == 0


# sweep

def test_sweep_figures(tmp_path, capsys):
    von_p, von_n, error_p, error_n = sweep_values()
    write(tmp_path, "sweep", sweep_columns(von_p, von_n, error_p, error_n))
    result = run(capsys, "sweep", tmp_path)
    assert result.status == 0, result.err
    figures = result.figures
    assert figures["von_step_pct"] == pytest.approx(100 * 0.11 / VDD, abs=0.2)
    assert figures["von_reversals"] == 1
    assert figures["sample_error_pct"] == pytest.approx(100 * 0.07 / VDD, abs=0.2)
    assert figures["von_code0_pct"] == pytest.approx(100 * -0.30 / VDD, abs=0.2)
    assert figures["von_code15_pct"] == pytest.approx(100 * 0.30 / VDD, abs=0.2)
    assert figures["von_bracket"] == 1


def test_sweep_worse_side_swapped(tmp_path, capsys):
    von_p, von_n, error_p, error_n = sweep_values()
    von_p[0] = -0.40
    von_n[15] = -0.25
    error_p[5] = 0.09
    write(tmp_path, "sweep", sweep_columns(von_p, von_n, error_p, error_n))
    figures = run(capsys, "sweep", tmp_path).figures
    assert figures["sample_error_pct"] == pytest.approx(100 * 0.09 / VDD, abs=0.2)
    assert figures["von_code0_pct"] == pytest.approx(100 * 0.35 / VDD, abs=0.2)
    assert figures["von_code15_pct"] == pytest.approx(100 * -0.25 / VDD, abs=0.2)


def test_sweep_counts_reversals_on_both_sides_and_bracket(tmp_path, capsys):
    von_p, von_n, error_p, error_n = sweep_values()
    von_n = von_n * 0.4 + 0.25
    von_n[4] = von_n[3] + 0.03
    write(tmp_path, "sweep", sweep_columns(von_p, von_n, error_p, error_n))
    figures = run(capsys, "sweep", tmp_path).figures
    assert von_n[15] > 0
    assert figures["von_reversals"] == 2
    assert figures["von_bracket"] == 0


def test_sweep_fails_on_a_missing_code(tmp_path, capsys):
    von_p, von_n, error_p, error_n = sweep_values()
    sequence = [code for code in range(16) if code != 7]
    write(tmp_path, "sweep", sweep_columns(von_p, von_n, error_p, error_n, sequence=sequence))
    assert_fails(run(capsys, "sweep", tmp_path), "7")


# start

def test_start_settles_after_last_period_outside(tmp_path, capsys):
    amplitudes = [0.2] * 25 + [1.0] * 35
    write(tmp_path, "start", start_columns(amplitudes))
    result = run(capsys, "start", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["settle_ns"] == pytest.approx(25 * T0 * 1e9, abs=2e-3)


def test_start_counts_overshoot_and_not_dips_within_1db(tmp_path, capsys):
    amplitudes = [0.2] * 25 + [1.0] * 35
    amplitudes[30] = 1.2
    amplitudes[40] = 0.9
    write(tmp_path, "start", start_columns(amplitudes))
    assert run(capsys, "start", tmp_path).figures["settle_ns"] == pytest.approx(31 * T0 * 1e9, abs=2e-3)


def test_start_already_settled(tmp_path, capsys):
    write(tmp_path, "start", start_columns([1.0] * 40))
    assert run(capsys, "start", tmp_path).figures["settle_ns"] == 0


def test_start_never_settled_reports_whole_run(tmp_path, capsys):
    write(tmp_path, "start", start_columns([0.5, 1.5] * 30, en_at=2e-9))
    figures = run(capsys, "start", tmp_path).figures
    assert figures["settle_ns"] == pytest.approx(60 * T0 * 1e9, abs=2e-3)


# quiet

def test_quiet_power_at_any_frequency_and_decay(tmp_path, capsys):
    write(tmp_path, "quiet", quiet_columns())
    result = run(capsys, "quiet", tmp_path, vdd=None)
    assert result.status == 0, result.err
    assert result.figures["pout_dbm"] == pytest.approx(dbm(0.01), abs=0.05)
    assert result.figures["decay_db"] == pytest.approx(-40.0, abs=0.05)


def test_quiet_kick_time_option(tmp_path, capsys):
    write(tmp_path, "quiet", quiet_columns(kick=12e-9, stop=30e-9))
    result = run(capsys, "quiet", tmp_path, "--kick-ns", "12", vdd=None)
    assert result.figures["decay_db"] == pytest.approx(-40.0, abs=0.05)


def test_quiet_growing_ring_is_positive(tmp_path, capsys):
    columns = quiet_columns()
    since = columns["time"] - 20e-9
    columns["diff"] = np.where(since > 0, 1e-3 * np.exp(since / 5e-9), 0.0) * np.sin(2 * math.pi * 5e9 * since)
    write(tmp_path, "quiet", columns)
    assert run(capsys, "quiet", tmp_path, vdd=None).figures["decay_db"] > 20


def test_quiet_fails_when_run_ends_too_soon(tmp_path, capsys):
    write(tmp_path, "quiet", quiet_columns(stop=26e-9))
    assert_fails(run(capsys, "quiet", tmp_path, vdd=None), "run ends")


# pd

def test_pd_mean_over_last_20ns(tmp_path, capsys):
    time = grid(100e-9, per_period=20)
    idd = np.where(time < 50e-9, 1e-3, 1e-6 * (1 + time / 100e-9))
    write(tmp_path, "pd", {"time": time, "idd": idd})
    result = run(capsys, "pd", tmp_path, vdd=None)
    assert result.status == 0, result.err
    assert result.figures["idd_ua"] == pytest.approx(1.9, rel=1e-4)


# Bad input

def write_text(directory, bench, text):
    (Path(directory) / f"{bench}.txt").write_text(text)


def test_fails_without_directory(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = post.main(["pd"])
    captured = capsys.readouterr()
    assert_fails(Result(status, captured.out, captured.err), "SIGNOFF_DIR")


def test_fails_without_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write(tmp_path, "tx", tx_columns())
    assert_fails(run(capsys, "tx", tmp_path, vdd=None), "SIGNOFF_VDD")


def test_fails_on_unknown_bench(tmp_path, capsys):
    assert_fails(run(capsys, "ac", tmp_path), "unknown bench")


def test_fails_on_missing_file(tmp_path, capsys):
    assert_fails(run(capsys, "tx", tmp_path), "no such file")


@pytest.mark.parametrize("text, words", [
    ("", ["empty"]),
    ("\n\n", ["empty"]),
    (" time           idd          \n", ["header only"]),
    (" time idd\n 0.0e+00 1.0e-06\n 1.0e-09 abc\n", ["line 3", "abc"]),
    (" time idd\n 0.0e+00 1.0e-06\n 1.0e-09\n", ["line 3", "fields"]),
    (" 0.0e+00 1.0e-06\n 1.0e-09 1.0e-06\n", ["header"]),
    (" time idd time out\n 0 1 0 1\n", ["repeated", "time"]),
    (" time idd\n 0.0e+00 1.0e-06\n 2.0e-08 nan\n 4.0e-08 1.0e-06\n", ["idd", "nan"]),
    (" time idd\n 0.0e+00 1.0e-06\n 2.0e-08 1.0e-06\n 1.0e-08 1.0e-06\n", ["backwards"]),
])
def test_fails_on_bad_file(tmp_path, capsys, text, words):
    write_text(tmp_path, "pd", text)
    assert_fails(run(capsys, "pd", tmp_path), *words)


def test_fails_on_missing_column(tmp_path, capsys):
    columns = tx_columns()
    del columns["gate_n"]
    write(tmp_path, "tx", columns)
    assert_fails(run(capsys, "tx", tmp_path), "no column gate_n")


def test_fails_on_nan_in_used_trace(tmp_path, capsys):
    columns = tx_columns()
    columns["out"][500] = np.nan
    write(tmp_path, "tx", columns)
    assert_fails(run(capsys, "tx", tmp_path), "out", "nan")


def test_fails_on_run_shorter_than_window(tmp_path, capsys):
    columns = tx_columns(stop=15 * T0, en_at=1e-9, done_at=None)
    write(tmp_path, "tx", columns)
    assert_fails(run(capsys, "tx", tmp_path), "shorter")


def test_pd_fails_on_run_shorter_than_window(tmp_path, capsys):
    time = grid(19e-9, per_period=10)
    write(tmp_path, "pd", {"time": time, "idd": np.full(time.size, 1e-6)})
    assert_fails(run(capsys, "pd", tmp_path), "shorter")


def test_fails_without_turn_on_edge(tmp_path, capsys):
    columns = tx_columns()
    columns["gate_p"] = np.full(columns["time"].size, 1.8)
    write(tmp_path, "tx", columns)
    assert_fails(run(capsys, "tx", tmp_path), "gate_p never rises")


def test_fails_without_enable(tmp_path, capsys):
    columns = tx_columns()
    columns["en"] = np.zeros(columns["time"].size)
    write(tmp_path, "tx", columns)
    assert_fails(run(capsys, "tx", tmp_path), "en never rises")


def test_start_fails_without_enable_or_periods(tmp_path, capsys):
    columns = start_columns([1.0] * 20)
    columns["en"] = np.zeros(columns["time"].size)
    write(tmp_path, "start", columns)
    assert_fails(run(capsys, "start", tmp_path), "en never rises")

    write(tmp_path, "start", start_columns([1.0] * 4))
    assert_fails(run(capsys, "start", tmp_path), "periods")


# Command line

def test_command_line_reads_environment(tmp_path):
    write(tmp_path, "tx", tx_columns())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "reclatch.post", "tx"], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    result = Result(0, done.stdout, done.stderr)
    assert result.figures["pout_dbm"] == pytest.approx(dbm(2.5), abs=0.01)
    assert list(result.figures) == ["pout_dbm", "h2_dbc", "pdc_mw", "pae_pct", "von_pct", "von_p_pct",
                                    "von_n_pct", "vpeak_v", "gate_peak_v", "code_p", "code_n", "done_ns", "works"]


def test_command_line_failure_status(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "reclatch.post", "sweep"], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert "no such file" in done.stderr
