from pathlib import Path

import numpy as np
import pytest

from measure.boundary import read_vcd, tap_pair_faults, unknown_after

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.6


def stepped(times, codes, held, extra=()):
    """Transistor-side waveforms for a sequence of taps, each tap from its time on.

    held maps a tap code to the pair whose gates are high. Edges take 1 ns, and
    the waveforms are sampled every 0.5 us and at each edge.
    """
    edges = np.concatenate([[time, time + 1e-9] for time in times])
    t = np.unique(np.concatenate([np.arange(0.0, times[-1] + 50e-6, 0.5e-6), edges, extra]))
    rows = np.zeros((5, t.size))
    for index, time in enumerate(t):
        started = [k for k, start in enumerate(times) if start + 1e-9 <= time + 1e-15]
        code = codes[started[-1]] if started else codes[0]
        pair = held[code]
        rows[:, index] = [code >> 1 & 1, code & 1] + [int(pair == k) for k in range(3)]
    waves = [row * SUPPLY for row in rows]
    return t, np.full(t.size, SUPPLY), waves[:2], waves[2:]


DECODED = {3: None, 2: 0, 1: 1, 0: 2}
SEQUENCE = ([0.0, 300e-6, 600e-6, 700e-6], [3, 2, 1, 2])


def test_decoded_pairs_pass():
    t, supply, tap, gates = stepped(*SEQUENCE, DECODED)
    faults, seen = tap_pair_faults(t, supply, tap, gates, 5e-6, 20e-9)
    assert faults == []
    assert seen == {3, 2, 1}


def test_swapped_pairs_fail():
    swapped = {3: None, 2: 2, 1: 1, 0: 0}
    t, supply, tap, gates = stepped(*SEQUENCE, swapped)
    faults, _ = tap_pair_faults(t, supply, tap, gates, 5e-6, 20e-9)
    assert [fault[2] for fault in faults] == [2, 2]
    assert faults[0][3] == (2,)
    assert faults[0][0] == pytest.approx(300.5e-6) and faults[0][1] == pytest.approx(600e-6)


def test_second_gate_held_fails():
    t, supply, tap, gates = stepped(*SEQUENCE, DECODED)
    gates[0] = np.where(t > 650e-6, SUPPLY, gates[0])
    faults, _ = tap_pair_faults(t, supply, tap, gates, 5e-6, 20e-9)
    assert len(faults) == 1 and faults[0][2] == 1 and faults[0][3] == (0, 1)


def test_level_between_rails_fails_once_it_lasts():
    t, supply, tap, gates = stepped(*SEQUENCE, DECODED, extra=[400e-6, 400.01e-6])
    brief = (t >= 400e-6) & (t <= 400.01e-6)
    gates[0][brief] = SUPPLY / 2
    assert tap_pair_faults(t, supply, tap, gates, 5e-6, 20e-9)[0] == []
    lasting = (t >= 400e-6) & (t <= 420e-6)
    gates[0][lasting] = SUPPLY / 2
    faults, _ = tap_pair_faults(t, supply, tap, gates, 5e-6, 20e-9)
    assert len(faults) == 1 and faults[0][2] == 2
    assert faults[0][0] == pytest.approx(400.5e-6) and faults[0][1] == pytest.approx(420e-6)


def test_edges_are_not_judged():
    offsets = [10e-9, 10e-9 + 1e-9]
    t, supply, tap, gates = stepped(*SEQUENCE, DECODED,
                                    extra=[time + offset for time in SEQUENCE[0] for offset in offsets])
    # every gate follows the tap code 10 ns late, inside a 20 ns allowance but not a 5 ns one
    late = [np.interp(t - 10e-9, t, gate) for gate in gates]
    assert tap_pair_faults(t, supply, tap, late, 5e-6, 20e-9)[0] == []
    assert tap_pair_faults(t, supply, tap, late, 5e-6, 5e-9)[0] != []


def test_pair_check_refuses_bad_input():
    t, supply, tap, gates = stepped(*SEQUENCE, DECODED)
    with pytest.raises(ValueError):
        tap_pair_faults(t, supply, tap, gates[:2], 5e-6, 20e-9)
    with pytest.raises(ValueError):
        tap_pair_faults(t, supply, tap, [gates[0][:-1], gates[1], gates[2]], 5e-6, 20e-9)
    with pytest.raises(ValueError):
        tap_pair_faults(t[::-1], supply, tap, gates, 5e-6, 20e-9)


def test_vcd_changes():
    changes = read_vcd(CASES / "cosim_outputs.vcd")
    assert [value for _, value in changes["dpgood"]] == ["0", "1"]
    assert [time for time, _ in changes["dpgood"]] == pytest.approx([0.0, 5e-6])
    assert [value for _, value in changes["dbyp0"]] == ["x", "0", "x", "1"]
    assert changes["dbyp0"][-1][0] == pytest.approx(9.002e-6)


def test_unknown_after_start():
    changes = read_vcd(CASES / "cosim_outputs.vcd")
    # unknown only before the reset is released
    assert unknown_after(changes, ["dlock"], 5e-6) == []
    [(name, time)] = unknown_after(changes, ["dbyp0", "dlock"], 5e-6)
    assert name == "dbyp0" and time == pytest.approx(9e-6)
    # an unknown that still holds at the start counts from the start
    assert unknown_after(changes, ["dlock", "dbyp0"], 0.5e-9) == [("dlock", 0.5e-9), ("dbyp0", 0.5e-9)]
    with pytest.raises(ValueError):
        unknown_after(changes, ["dtap0"], 5e-6)


def test_vcd_refuses_garbled_or_missing(tmp_path):
    with pytest.raises(ValueError):
        read_vcd(tmp_path / "absent.vcd")
    text = (CASES / "cosim_outputs.vcd").read_text()
    bad = tmp_path / "bad.vcd"
    bad.write_text(text.replace('1"\n', '1%\n'))
    with pytest.raises(ValueError):
        read_vcd(bad)
    bad.write_text(text.replace("#9000000", "#9us"))
    with pytest.raises(ValueError):
        read_vcd(bad)
    bad.write_text(text.split("$enddefinitions")[0].replace("$timescale 1 ps $end", ""))
    with pytest.raises(ValueError):
        read_vcd(bad)
