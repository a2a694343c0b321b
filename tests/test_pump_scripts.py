import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

PERIOD = 0.5e-6


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pump_drive = load("bench/pump_drive.py", "pump_drive")
plot = load("layout/plot.py", "pump_plot")


def charging(stop, final, tau, ripple=0.02):
    t = np.arange(0.0, stop, PERIOD / 40)
    phase = 0.3 * np.sin(2 * np.pi * t / PERIOD)
    vout = final * (1 - np.exp(-t / tau)) + ripple * np.sin(4 * np.pi * t / PERIOD)
    return t, vout, phase


def expected_drift(stop, tau):
    return (math.exp(-(stop - tau) / tau) - math.exp(-stop / tau)) / (1 - math.exp(-stop / tau))


# settling of pump_drive

def test_settled_exponential():
    t, vout, phase = charging(900e-6, 9.0, 150e-6)
    final, tau, drift = pump_drive.settling(t, vout, phase)
    assert final == pytest.approx(9.0 * (1 - math.exp(-895e-6 / 150e-6)), rel=2e-3)
    assert tau == pytest.approx(150e-6, rel=0.03)
    assert drift == pytest.approx(expected_drift(900e-6, 150e-6), rel=0.1)
    assert drift < pump_drive.DRIFT_LIMIT


def test_short_run_drifts():
    t, vout, phase = charging(600e-6, 9.0, 150e-6)
    _, _, drift = pump_drive.settling(t, vout, phase)
    assert drift > pump_drive.DRIFT_LIMIT


def test_slow_tail_sets_time_constant():
    # a fast rise to 80 % with a slow tail: the tail's time constant must win
    t = np.arange(0.0, 900e-6, PERIOD / 40)
    phase = 0.3 * np.sin(2 * np.pi * t / PERIOD)
    vout = 8.0 * (1 - np.exp(-t / 20e-6)) + 2.0 * (1 - np.exp(-t / 200e-6))
    _, tau, _ = pump_drive.settling(t, vout, phase)
    assert tau == pytest.approx(200e-6, rel=0.05)


def test_rising_faster_fails():
    t = np.arange(0.0, 900e-6, PERIOD / 40)
    phase = 0.3 * np.sin(2 * np.pi * t / PERIOD)
    vout = 1.0 + 8.0 * (t / t[-1]) ** 2
    with pytest.raises(ValueError):
        pump_drive.settling(t, vout, phase)


def test_no_rise_fails():
    t, _, phase = charging(900e-6, 9.0, 150e-6)
    with pytest.raises(ValueError):
        pump_drive.settling(t, np.zeros_like(t), phase)


def test_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        pump_drive.main()


# wiring capacitance for the layout plot

def netlist(tmp_path, lines):
    path = tmp_path / "pump.spice"
    path.write_text("\n".join([".subckt pump VIN PHA PHB BYP0 BYP1 BYP2 VOUT VSS", *lines, ".ends"]))
    return path


def test_wiring_sums_both_ends(tmp_path):
    lines = [f"Cw{k} PHA n{k} 8e-14" for k in range(1, 14)]
    lines += [f"Cv{k} VSS n{k} {k}e-15" for k in range(1, 14)]
    lines += ["Cx n1 n2 1e-15", "X0 n1 n1 n2 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9"]
    flying = plot.wiring_capacitance(netlist(tmp_path, lines))
    assert flying["n1"] == pytest.approx(80 + 1 + 1)
    assert flying["n2"] == pytest.approx(80 + 2 + 1)
    assert flying["n13"] == pytest.approx(80 + 13)


def test_wiring_missing_node_fails(tmp_path):
    lines = [f"Cw{k} PHA n{k} 8e-14" for k in range(1, 13)]
    with pytest.raises(SystemExit):
        plot.wiring_capacitance(netlist(tmp_path, lines))


def test_wiring_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot.wiring_capacitance(tmp_path / "none.spice")
