import math
from pathlib import Path

import numpy as np
import pytest

from reclatch import model_bench, model_fit
from reclatch.model_bench import BenchError

# Parameters with a turn-on voltage that rises 4% of the supply a code, so the
# search lands at code 6 on side p (threshold 2%) and 8 on side n (offset 8%).
KNOWN = {
    "vdd": 1.8, "f0_ghz": 2.44, "r_load_ohm": 62.0, "c_opt_pf": 0.72,
    "c0_p_pf": 0.60, "c0_n_pf": 0.60, "c_step_p_pf": 0.02, "c_step_n_pf": 0.02,
    "loss_db": 5.0, "vdd_fit": 1.8, "loss_vdd_db_per_v": -2.0, "loss_c1_db_per_pf": 3.0,
    "loss_c2_db_per_pf2": 30.0,
    "feed_loss_db": 2.0, "feed_loss_vdd_db_per_v": -1.0, "feed_loss_c1_db_per_pf": 2.0,
    "feed_loss_c2_db_per_pf2": 10.0, "driver_mw": 150.0, "driver_vdd_exponent": 2.5,
    "von_opt_pct": 0.0, "von_vdd_pct_per_v": 0.0, "von_slope_pct_per_pf": 200.0, "von_curve_pct_per_pf2": 0.0,
    "tau_drain_ns": 1.0, "delay_ns": 8.0, "tau_bias_ns": 5.0, "tau_env_ns": 1.0, "env_bias_exponent": 0.4,
    "threshold_pct": 2.0, "offset_p_pct": 0.0, "offset_n_pct": 8.0,
}


def expected(parameters, code_p, code_n, vdd):
    side = model_fit.side_power_mw(vdd, parameters["r_load_ohm"])

    def error(name, code):
        return parameters[f"c0_{name}_pf"] + code * parameters[f"c_step_{name}_pf"] - parameters["c_opt_pf"]

    def loss(prefix, value):
        return (parameters[f"{prefix}loss_db"] + parameters[f"{prefix}loss_vdd_db_per_v"] * (vdd - parameters["vdd_fit"])
                + parameters[f"{prefix}loss_c1_db_per_pf"] * value + parameters[f"{prefix}loss_c2_db_per_pf2"] * value ** 2)

    errors = (error("p", code_p), error("n", code_n))
    pout = side * sum(10 ** (-loss("", value) / 10) for value in errors)
    feed = side * sum(10 ** (-loss("feed_", value) / 10) for value in errors)
    driver = parameters["driver_mw"] * (vdd / parameters["vdd_fit"]) ** parameters["driver_vdd_exponent"]
    von_p = parameters["von_opt_pct"] + parameters["von_slope_pct_per_pf"] * errors[0]
    return 10 * math.log10(pout), driver + feed, 100 * (pout - 1.0) / (driver + feed), von_p


@pytest.fixture()
def known(tmp_path):
    path = tmp_path / "known.txt"
    model_fit.write_parameters(path, KNOWN, ["test parameters"])
    return path


def test_model_searches_and_settles_to_its_equations(tmp_path, known):
    printed, trace = model_bench.run_model(tmp_path, known, stop_ns=200)
    assert (printed["code_p"], printed["code_n"]) == (6, 8)
    assert printed["done_ns"] == pytest.approx(12 * 16 / 2.44 - 0.36, abs=1.0)
    pout, pdc, pae, von_p = expected(KNOWN, 6, 8, 1.8)
    assert printed["pout_dbm"] == pytest.approx(pout, abs=1e-3)
    assert printed["pdc_mw"] == pytest.approx(pdc, rel=1e-4)
    assert printed["pae_pct"] == pytest.approx(pae, rel=1e-4)
    assert printed["von_p_pct"] == pytest.approx(von_p, abs=1e-3)
    assert printed["c_opt_pf"] == pytest.approx(0.72)


def test_model_supply_override(tmp_path, known):
    printed, _ = model_bench.run_model(tmp_path, known, vdd=1.62, stop_ns=200)
    pout, pdc, _, _ = expected(KNOWN, 6, 8, 1.62)
    assert printed["pout_dbm"] == pytest.approx(pout, abs=1e-3)
    assert printed["pdc_mw"] == pytest.approx(pdc, rel=1e-4)


def test_model_wake_matches_the_fit_shape(tmp_path, known):
    printed, trace = model_bench.run_model(tmp_path, known, stop_ns=200)
    time_ns = trace["time_ns"]

    # Codes sit at the reset value 8 until the first read edge, about 35 ns after en.
    chosen = (time_ns > printed["en_ns"] + 9) & (time_ns < printed["en_ns"] + 30)
    assert np.all(trace["code_p"][chosen] == 8)
    steady, _, _, _ = expected(KNOWN, 8, 8, 1.8)
    shape = model_fit.wake_shape(time_ns[chosen] - printed["en_ns"], KNOWN["delay_ns"], KNOWN["tau_bias_ns"],
                                 KNOWN["tau_env_ns"], KNOWN["env_bias_exponent"])
    assert trace["pout_dbm"][chosen] == pytest.approx(steady + 20 * np.log10(shape), abs=0.02)


def test_default_model_runs_without_a_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing set\n\n")
    printed, trace = model_bench.run_model(tmp_path, path, stop_ns=200)
    assert printed["c_opt_pf"] == pytest.approx(0.685 / (2 * math.pi * 2.44e9 * 62.2) * 1e12, rel=1e-4)
    assert np.all(np.isfinite(trace["pout_dbm"]))

    # the defaults are the typical corner's fit, whose search ends at code 0
    assert (printed["code_p"], printed["code_n"]) == (0, 0)


@pytest.mark.parametrize("text, says", [
    ("vdd 1.8\nbogus 2\n", "unknown parameter"),
    ("vdd\n", "cannot parse"),
    ("vdd 1.8 1.9\n", "cannot parse"),
])
def test_bad_parameter_file_is_fatal(tmp_path, text, says):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=says):
        model_bench.run_model(tmp_path, path, stop_ns=50)


def test_missing_parameter_file_is_fatal(tmp_path):
    with pytest.raises(BenchError, match="cannot open"):
        model_bench.run_model(tmp_path, tmp_path / "absent.txt", stop_ns=50)


def test_every_fitted_parameter_is_known_to_the_model():
    source = (Path(model_bench.ROOT) / "model" / "reclatch_model.sv").read_text()
    for name in model_fit.PARAMETERS:
        assert f'name == "{name}"' in source, name


def test_slow_wake_runs_long_enough_to_settle(tmp_path):
    slow = dict(KNOWN, tau_bias_ns=150.0)
    path = tmp_path / "slow.txt"
    model_fit.write_parameters(path, slow)
    stop_ns = model_bench.settle_stop_ns(slow)
    assert stop_ns > 3000
    printed, trace = model_bench.run_model(tmp_path, path, stop_ns=stop_ns)
    assert model_fit.wake_time(trace["time_ns"], trace["pout_dbm"], printed["en_ns"]) > 150
