import math

import numpy as np
import pytest

from reclatch import model_fit, post
from reclatch.post import MeasurementError, Traces

OMEGA = 2 * math.pi * post.CARRIER_HZ


# Class-E set

def test_class_e_power_and_shunt():
    assert model_fit.side_power_mw(1.8, 62) == pytest.approx(1.365 * 1.8 ** 2 / 62 * 1e3)
    assert model_fit.optimum_shunt_pf(62) == pytest.approx(0.7207, abs=1e-4)
    both = 2 * model_fit.side_power_mw(1.8, 62)
    assert model_fit.loss_db(both, 1.8, 62) == pytest.approx(0.0, abs=1e-12)
    assert model_fit.loss_db(both / 2, 1.8, 62) == pytest.approx(3.0103, abs=1e-4)
    with pytest.raises(MeasurementError):
        model_fit.loss_db(0.0, 1.8, 62)


# Bank run

def bank_traces(codes, c_p, c_n, resistance=62.0, match_reactance=0.0, frequency=post.CARRIER_HZ):
    y_p = 1 / 60.0 + 1j * OMEGA * np.asarray(c_p) * 1e-12
    y_n = 1 / 60.0 + 1j * OMEGA * np.asarray(c_n) * 1e-12
    v_p, v_n = 1 / y_p, -1 / y_n
    match = complex(resistance, match_reactance)
    count = len(codes)
    return Traces({
        "frequency": np.full(count, frequency), "bank_code": np.asarray(codes, dtype=float),
        "drain_p_re": v_p.real, "drain_p_im": v_p.imag, "drain_n_re": v_n.real, "drain_n_im": v_n.imag,
        "match_p_re": np.full(count, match.real), "match_p_im": np.full(count, match.imag),
        "match_n_re": np.full(count, -match.real), "match_n_im": np.full(count, -match.imag),
    }, scale="frequency", advancing=False)


def test_drain_capacitance_known_bank_in_any_order():
    codes = np.arange(16)[::-1]
    c_p = 0.47 + 0.0122 * codes
    c_n = 0.50 + 0.0110 * codes
    found, capacitance, resistance = model_fit.drain_capacitance(bank_traces(codes, c_p, c_n))
    assert found.tolist() == list(range(16))
    assert capacitance["p"] == pytest.approx(0.47 + 0.0122 * np.arange(16), rel=1e-9)
    assert capacitance["n"] == pytest.approx(0.50 + 0.0110 * np.arange(16), rel=1e-9)
    assert resistance == pytest.approx(62.0)
    c0, step, residual = model_fit.bank_line(found, capacitance["n"])
    assert (c0, step) == pytest.approx((0.50, 0.0110))
    assert residual < 1e-9


def test_load_resistance_is_the_parallel_equivalent():
    codes = np.arange(16)
    _, _, resistance = model_fit.drain_capacitance(bank_traces(codes, 0.5 + 0 * codes, 0.5 + 0 * codes,
                                                               resistance=60.0, match_reactance=6.0))
    assert resistance == pytest.approx((60 ** 2 + 6 ** 2) / 60)


def test_bank_run_missing_code_or_wrong_frequency_fails():
    codes = np.arange(15)
    with pytest.raises(MeasurementError, match="codes"):
        model_fit.drain_capacitance(bank_traces(codes, 0.5 + 0.01 * codes, 0.5 + 0.01 * codes))
    codes = np.arange(16)
    with pytest.raises(MeasurementError, match="carrier"):
        model_fit.drain_capacitance(bank_traces(codes, 0.5 + 0.01 * codes, 0.5 + 0.01 * codes, frequency=2.4e9))


def test_bank_line_falling_fails():
    with pytest.raises(MeasurementError, match="does not grow"):
        model_fit.bank_line(np.arange(16), 0.7 - 0.01 * np.arange(16))


def test_quadratic_exact_and_too_few_points():
    x = np.array([-0.25, -0.2, -0.1, -0.05])
    assert model_fit.quadratic(x, 3 - 2 * x + 40 * x ** 2) == pytest.approx((3, -2, 40))
    with pytest.raises(MeasurementError):
        model_fit.quadratic([0.1, 0.1, 0.2], [1, 1, 2])


# Time constants

def test_first_order_tau():
    time_ns = np.linspace(0.1, 7, 40)
    values = 92 + (110 - 92) * np.exp(-time_ns / 1.5)
    assert model_fit.first_order_tau(time_ns, values, 110, 92) == pytest.approx(1.5, rel=0.02)
    # the other direction of step
    values = 110 + (92 - 110) * np.exp(-time_ns / 0.4)
    assert model_fit.first_order_tau(time_ns, values, 92, 110) == pytest.approx(0.4, rel=0.02)
    with pytest.raises(MeasurementError):
        model_fit.first_order_tau(time_ns, values, 100, 100)


GRIDS = dict(delays=np.arange(0, 8, 0.5), tau_biases=[2.0, 6.0, 12.0, 40.0], tau_envs=[0.3, 1.0, 3.0],
             exponents=[0.5, 1.0, 2.0])


def test_wake_fit_recovers_its_own_shape():
    time_ns = np.arange(0.2, 35, 0.41)
    amplitude = 2.5 * model_fit.wake_shape(time_ns, 4.0, 6.0, 1.0, 0.5)
    assert amplitude[0] == 0 and amplitude[-1] == pytest.approx(2.5, rel=0.02)
    *found, scales = model_fit.fit_wake(time_ns, amplitude, **GRIDS)
    assert found == pytest.approx([4.0, 6.0, 1.0, 0.5], rel=1e-6)
    assert scales == pytest.approx([2.5], rel=1e-3)
    # a slower bias is told from a longer delay
    amplitude = model_fit.wake_shape(time_ns, 2.0, 12.0, 0.3, 1.0)
    *found, _ = model_fit.fit_wake(time_ns, amplitude, **GRIDS)
    assert found == pytest.approx([2.0, 12.0, 0.3, 1.0], rel=1e-6)


def test_wake_fit_follows_a_slow_wake_across_code_steps():
    # The wake is still rising when the code steps at 30 and 40 ns; each held
    # code has its own final amplitude.
    time_ns = np.arange(0.2, 55, 0.41)
    segments = np.searchsorted([30.0, 40.0], time_ns, side="right")
    finals = np.array([1.0, 1.3, 1.15])
    amplitude = finals[segments] * model_fit.wake_shape(time_ns, 3.0, 40.0, 1.0, 1.0)
    assert amplitude[segments == 0][-1] < 0.6
    *found, scales = model_fit.fit_wake(time_ns, amplitude, segments, **GRIDS)
    assert found == pytest.approx([3.0, 40.0, 1.0, 1.0], rel=1e-6)
    assert scales == pytest.approx(finals, rel=1e-3)


def test_wake_fit_bad_labels_fail():
    time_ns = np.arange(0.2, 10, 0.41)
    with pytest.raises(MeasurementError):
        model_fit.fit_wake(time_ns, np.ones(time_ns.size), np.full(time_ns.size, 1), **GRIDS)
    with pytest.raises(MeasurementError):
        model_fit.fit_wake(time_ns[:3], np.ones(3), **GRIDS)


# Detector

def test_detector_offset_mixed_decisions_in_both_orders():
    for order in (slice(None), slice(None, None, -1)):
        von = np.array([10.0, 20.0, 30.0, 40.0])[order]
        det = np.array([0, 0, 1, 1])[order]
        offset, reproduced, one_sided = model_fit.detector_offset(von, det, 4.0)
        assert offset == pytest.approx(21.0)
        assert reproduced == 4 and not one_sided


def test_detector_offset_one_sided():
    offset, reproduced, one_sided = model_fit.detector_offset([110.0, 92.0, 99.0], [1, 1, 1], 2.0)
    assert offset == pytest.approx(92.0 - model_fit.ONE_SIDED_MARGIN_PCT - 2.0)
    assert reproduced == 3 and one_sided
    offset, _, one_sided = model_fit.detector_offset([92.0, 110.0], [0, 0], 2.0)
    assert offset == pytest.approx(110.0 + model_fit.ONE_SIDED_MARGIN_PCT - 2.0)
    with pytest.raises(MeasurementError):
        model_fit.detector_offset([], [], 2.0)


def detector_traces(vdd=1.8):
    time = np.arange(0, 30e-9, 2e-12)
    clock_period = 16 * post.PERIOD_S
    phase = ((time - 1e-9) % clock_period) / clock_period
    gate = np.sin(2 * math.pi * post.CARRIER_HZ * time)
    drain = np.where(time < 15e-9, 1.8, 0.36)
    # det_p follows drain > 1 V one clock edge late, det_n stays low
    det_p = np.zeros_like(time)
    edges = 1e-9 + clock_period * np.arange(5)
    for edge in edges:
        level = np.interp(edge, time, drain) > 1.0
        det_p[time > edge + 1e-9] = vdd * level
    return Traces({
        "time": time, "cal_clk": np.where(phase < 0.5, vdd, 0.0),
        "gate_p": gate, "gate_n": gate, "drain_p": drain, "drain_n": drain,
        "det_p": det_p, "det_n": np.zeros_like(time),
        "ref_p": np.full_like(time, 0.009), "ref_n": np.full_like(time, 0.0135),
    })


def test_decisions_read_von_before_and_det_after_each_edge():
    traces = detector_traces()
    edges, seen = model_fit.decisions(traces, 1.8, 0.5, 2e-9)
    assert edges.size >= 2
    von_p, det_p = seen["p"]
    assert np.allclose(von_p, np.where(edges < 15e-9, 100.0, 20.0))
    assert det_p.tolist() == (edges < 15e-9).tolist()
    assert not seen["n"][1].any()
    assert model_fit.reference_pct(traces, 1.8, edges) == pytest.approx(100 * 8 * 0.01125 / 1.8)


def test_decisions_too_few_fail():
    traces = detector_traces()
    with pytest.raises(MeasurementError, match="0 CAL_CLK"):
        model_fit.decisions(traces, 1.8, 0.5, 40e-9)

    # a gate that stops switching leaves those edges out
    gate = traces["gate_p"].copy()
    gate[traces["time"] > 12e-9] = 0.0
    traces.columns["gate_p"] = gate
    edges, _ = model_fit.decisions(traces, 1.8, 0.5, 2e-9, least=1)
    assert edges.max() < 12e-9
    with pytest.raises(MeasurementError, match="3 are needed"):
        model_fit.decisions(traces, 1.8, 0.5, 2e-9)


# Wake time

def test_wake_time_last_excursion():
    time_ns = np.arange(0, 200, 0.05)
    pout = np.where(time_ns < 3, -100.0, 13.0)
    pout[time_ns >= 80] = 12.0
    assert model_fit.wake_time(time_ns, pout, 2.0) == pytest.approx(1.0, abs=1e-9)
    pout[(time_ns >= 80) & (time_ns < 90)] = 10.5
    assert model_fit.wake_time(time_ns, pout, 2.0) == pytest.approx(88.0, abs=1e-9)


def test_wake_time_bad_traces_fail():
    time_ns = np.arange(0, 10, 0.05)
    with pytest.raises(MeasurementError, match="still moving"):
        model_fit.wake_time(time_ns, np.where(time_ns < 9.9, 0.0, 10.0), 1.0)
    pout = np.full(time_ns.size, 10.0)
    pout[5] = np.nan
    with pytest.raises(MeasurementError):
        model_fit.wake_time(time_ns, pout, 1.0)
    with pytest.raises(MeasurementError):
        model_fit.wake_time([1.0], [10.0], 0.0)


# Parameter file

def test_parameter_file_round_trip_and_garbled(tmp_path):
    parameters = {name: index + 0.5 for index, name in enumerate(model_fit.PARAMETERS)}
    path = tmp_path / "params.txt"
    model_fit.write_parameters(path, parameters, ["test"])
    assert model_fit.read_parameters(path) == parameters
    del parameters["tau_env_ns"]
    with pytest.raises(MeasurementError, match="tau_env_ns"):
        model_fit.write_parameters(path, parameters)
    path.write_text("vdd 1.8\nloss_db\n")
    with pytest.raises(MeasurementError, match="line 2"):
        model_fit.read_parameters(path)
    path.write_text("vdd one\n")
    with pytest.raises(MeasurementError):
        model_fit.read_parameters(path)
