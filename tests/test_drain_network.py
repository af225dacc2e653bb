"""Tests of the drain network record's figures on synthetic traces."""

import math

import numpy as np
import pytest
from script_loader import load

drain_network = load("benches/records/drain_network.py")

F0 = 2.44e9
VDD = 1.8
OMEGA = 2 * math.pi * F0


def write_run(path, load="balun", gate_offset=0.0, supply_current=-0.1):
    time = np.arange(30e-9, 40e-9, 0.25e-12)
    columns = {
        "time": time,
        "v(drain_p)": 1.0 + 0.5 * np.cos(OMEGA * time),
        "v(gate_p)": gate_offset + np.sin(OMEGA * time),
        "i(vdd)": np.full(time.size, supply_current),
    }
    if load == "balun":
        columns["v(out)"] = 2.0 * np.cos(OMEGA * time)
    else:
        columns["v(out_p)"] = 2.0 * np.cos(OMEGA * time)
        columns["v(out_n)"] = -2.0 * np.cos(OMEGA * time)
    names = list(columns)
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    return path


def test_balun_load(tmp_path):
    figures = drain_network.figures(write_run(tmp_path / "run.txt"), VDD, 0.0, "balun")
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(40), abs=0.01)
    assert figures["drain_eff_pct"] == pytest.approx(100 * 0.04 / 0.18, rel=1e-3)
    assert figures["von_pct"] == pytest.approx(100 * 1.5 / VDD, rel=2e-3)
    assert figures["on_share_pct"] == pytest.approx(50, abs=0.1)
    assert figures["vpeak_v"] == pytest.approx(1.5, abs=1e-3)


def test_resistor_load_counts_both_sides(tmp_path):
    figures = drain_network.figures(write_run(tmp_path / "run.txt", load="resistor"), VDD, 0.0, "resistor")
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(2 * 4 / 124 * 1e3), abs=0.01)


def test_threshold_above_centre(tmp_path):
    figures = drain_network.figures(write_run(tmp_path / "run.txt"), VDD, 0.5, "balun")
    assert figures["on_share_pct"] == pytest.approx(100 / 3, abs=0.1)
    assert figures["von_pct"] == pytest.approx(100 * (1.0 + 0.5 * math.cos(math.pi / 6)) / VDD, rel=2e-3)


def test_gate_never_crossing_fails(tmp_path):
    with pytest.raises(RuntimeError):
        drain_network.figures(write_run(tmp_path / "run.txt", gate_offset=5.0), VDD, 0.0, "balun")


def test_missing_and_garbled_traces_fail(tmp_path):
    with pytest.raises(OSError):
        drain_network.figures(tmp_path / "absent.txt", VDD, 0.0, "balun")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(drain_p) v(gate_p) i(vdd) v(out)\n1e-9 0.5 oops 0.1 0.2\n")
    with pytest.raises(ValueError):
        drain_network.figures(garbled, VDD, 0.0, "balun")
    missing = write_run(tmp_path / "run.txt", load="resistor")
    with pytest.raises(KeyError):
        drain_network.figures(missing, VDD, 0.0, "balun")
