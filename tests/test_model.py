import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench, diode, search  # noqa: E402
from model.evaluate import diode_widths, operating_points  # noqa: E402


def synthetic_table(phi=0.8):
    vsb = diode.SOURCE_BULK
    body = np.sqrt(phi + vsb) - np.sqrt(phi)
    return {"vsb": vsb, "isat": np.exp(-14 - 9 * body + 0.5 * body ** 2),
            "n": 1.1 + 2.0 * np.exp(-body / 0.4), "g0": np.exp(-12 - 8 * body - 2 * body ** 2),
            "ut": 0.0259}


def test_diode_fit_returns_known_coefficients():
    fitted = diode.fit(synthetic_table(), 0.8)
    assert fitted["lnisat0"] == pytest.approx(-14, abs=1e-6)
    assert fitted["lnisat1"] == pytest.approx(-9, abs=1e-6)
    assert fitted["slope0"] == pytest.approx(1.1, abs=1e-3)
    assert fitted["slope2"] == pytest.approx(0.4, abs=1e-3)
    assert fitted["lngzero1"] == pytest.approx(-8, abs=1e-3)


def test_diode_fit_needs_conductance_above_the_floor():
    table = synthetic_table()
    table["g0"] = np.full_like(table["g0"], 1e-13)
    with pytest.raises(RuntimeError):
        diode.fit(table, 0.8)


def test_parasitic_skips_the_phase(tmp_path):
    lines = [".subckt pump VIN PHA PHB BYP0 BYP1 BYP2 VOUT VSS"]
    for node in range(1, 14):
        phase = "PHA" if node % 2 else "PHB"
        lines += [f"Ca{node} n{node} {phase} 80e-15", f"Cb{node} VSS n{node} 30e-15",
                  f"Cc{node} n{node} VIN 2e-15"]
    lines.append(".ends pump")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    assert bench.extracted_parasitic(netlist) == pytest.approx(32e-15)


def test_parasitic_fails_without_every_node(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pump VIN PHA PHB BYP0 BYP1 BYP2 VOUT VSS\nC1 n1 VSS 1e-15\n.ends pump\n")
    with pytest.raises(RuntimeError):
        bench.extracted_parasitic(netlist)


def test_widths_from_the_schematic():
    widths = diode_widths()
    assert len(widths) == 14 and widths[0] == 4 and widths[-1] == 100


def test_operating_points_fail_without_the_model(tmp_path):
    with pytest.raises(RuntimeError):
        operating_points([{"vin": 0.2, "load": 1e-6}], 27, tmp_path, "missing", tmp_path / "none.osdi")


def case(calibrating, idle, vrise=1.25, vfall=1.0, error=0.0):
    return {"vrise": vrise, "vfall": vfall, "trough": 0.01, "error": error, "margin": 0.012,
            "abort": 0.03, "filter": 2700.0, "vout_cal": calibrating, "vout_idle": idle,
            "tau": [20e3, 30e3, 45e3, 60e3]}


def test_search_locks_the_climb_and_counts_falls(tmp_path):
    cases = {
        "best11": case([1.30, 1.45, 1.55, 1.40], [1.32, 1.47, 1.57, 1.42]),
        "best7": case([1.56, 1.50, 1.45, 1.40], [1.58, 1.52, 1.47, 1.42]),
        "tie": case([1.70] * 4, [1.70] * 4),
        # the calibrating current takes 13 stages below the falling threshold
        "cycling": case([0.1, 0.1, 0.1, 0.9], [0.1, 0.1, 1.3, 1.35]),
    }
    results = search.run(cases, tmp_path)
    assert results["best11"][0] == 2 and results["best11"][2] == 0
    assert results["best7"][0] == 0
    assert results["tie"][0] == 3
    assert results["cycling"][0] is None and results["cycling"][2] > 0


def test_search_decision_error_moves_a_close_lock(tmp_path):
    # 9 stages beat 11 by 2 %: 20 mV of error against acceptance keeps 11
    close = [1.20, 1.53, 1.50, 1.40]
    results = search.run({"plain": case(close, close), "against": case(close, close, error=-0.02)}, tmp_path)
    assert results["plain"][0] == 1
    assert results["against"][0] == 2


def test_table_check_counts_unmatched_points_and_drift(tmp_path, capsys):
    committed = tmp_path / "cal_table_tt.txt"
    committed.write_text("# heading\n1.0000 1.2000 1.4000 1.5000 3 0.150 1.00e-07\n"
                         "1.0000 1.2000 1.4000 1.5000 3 0.180 1.00e-07\n")
    fresh = ["1.0000 1.2000 1.4030 1.5000 3 0.150 1.00e-07",
             "1.0000 1.2000 1.4000 1.5000 3 0.210 1.00e-07"]
    bench.table_check(fresh, committed)
    out = capsys.readouterr().out
    assert "fsm_table_unmatched = 2" in out
    assert "fsm_table_drift_mv = 3.0" in out


def test_table_check_prints_no_drift_without_a_table(tmp_path, capsys):
    bench.table_check(["1.0000 1.2000 1.4000 1.5000 3 0.150 1.00e-07"], tmp_path / "missing.txt")
    out = capsys.readouterr().out
    assert "fsm_table_unmatched = 1" in out
    assert "fsm_table_drift_mv" not in out


def test_worst_offset_takes_three_sigma_beyond_the_worst_seed():
    # a spread of seeds whose worst lies inside mean + 3 sigma
    offsets = {"offsets_mv": [-1.0, 1.0, -1.0, 1.0, 0.5, -0.5]}
    sigma = np.std(np.array(offsets["offsets_mv"]) * 1e-3, ddof=1)
    assert bench.worst_offset(offsets) == pytest.approx(3 * sigma)
    # one seed far out stands
    assert bench.worst_offset({"offsets_mv": [0.0] * 19 + [9.0]}) == pytest.approx(9e-3)
