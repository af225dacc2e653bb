"""Tests of the gate drive record's figures on synthetic traces."""

import math

import numpy as np
import pytest
from script_loader import load

gate_drive = load("benches/records/gate_drive.py")

F0 = 2.44e9
VDD = 1.8
OMEGA = 2 * math.pi * F0


def write_run(directory, driver_amplitude=1.5, gate_amplitude=1.2, gate_lead=0.1, vth=0.8):
    time = np.arange(0, 30e-9, 0.5e-12)
    columns = {
        "time": time,
        "out": 2.0 * np.cos(OMEGA * time),
        "idd": np.full(time.size, 0.1),
        "ipa": np.full(time.size, 0.04),
        "idrv": np.full(time.size, 0.05),
        "ibias": np.full(time.size, 0.001),
        "drain_p": np.full(time.size, 1.0),
        "drain_n": np.full(time.size, 1.0),
        "gate_p": 0.8 + gate_amplitude * np.cos(OMEGA * time + gate_lead),
        "gate_n": 0.8 - gate_amplitude * np.cos(OMEGA * time + gate_lead),
        "vg_sw": np.full(time.size, 0.8),
        "drv_p": 1.7 + driver_amplitude * np.cos(OMEGA * time),
        "drv_n": 1.7 - driver_amplitude * np.cos(OMEGA * time),
    }
    names = list(columns)
    with open(directory / "gate_drive.txt", "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    (directory / "gate_drive.vth").write_text(f"vth {vth}\n")


def test_known_sinusoids(tmp_path):
    write_run(tmp_path)
    figures = gate_drive.figures(tmp_path, VDD)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(40), abs=0.01)
    assert figures["pae_pct"] == pytest.approx(100 * 0.039 / 0.18, rel=1e-3)
    assert figures["driver_mw"] == pytest.approx(90, rel=1e-3)
    assert figures["gate_over_drv"] == pytest.approx(0.8, rel=1e-3)
    assert figures["gate_phase_deg"] == pytest.approx(math.degrees(0.1), abs=0.05)
    assert figures["gate_high_v"] == pytest.approx(1.2, abs=2e-3)
    assert figures["gate_low_v"] == pytest.approx(1.2, abs=2e-3)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.1)
    assert figures["edge_ps"] == pytest.approx(2 * math.asin(0.6) / OMEGA * 1e12, abs=0.5)
    assert figures["von_pct"] == pytest.approx(100 / VDD, rel=1e-3)


def test_threshold_off_centre_and_ratio_above_one(tmp_path):
    write_run(tmp_path, driver_amplitude=1.2, gate_amplitude=1.5, gate_lead=-0.2, vth=0.5)
    figures = gate_drive.figures(tmp_path, VDD)
    assert figures["gate_over_drv"] == pytest.approx(1.25, rel=1e-3)
    assert figures["gate_phase_deg"] == pytest.approx(math.degrees(-0.2), abs=0.05)
    assert figures["gate_high_v"] == pytest.approx(1.8, abs=2e-3)
    assert figures["gate_low_v"] == pytest.approx(1.2, abs=2e-3)
    assert figures["duty_pct"] == pytest.approx(100 * (0.5 + math.asin(0.2) / math.pi), abs=0.1)


def test_missing_trace_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "gate_drive.txt").unlink()
    with pytest.raises(OSError):
        gate_drive.figures(tmp_path, VDD)


def test_garbled_threshold_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "gate_drive.vth").write_text("vth\n")
    with pytest.raises(IndexError):
        gate_drive.figures(tmp_path, VDD)
