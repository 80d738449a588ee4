"""The iq bench's own helpers: the wrong-kick seeds, the settling checks, the sequence count and the pieces."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import iq  # noqa: E402
from aitq import measure, sim  # noqa: E402

HERTZ = 4e9
PERIOD = 1 / HERTZ
STEPS = 400


def clocks(cycles=24, q_drift_deg=0.0, drifts=None):
    """Four 1.2 V clocks with steep edges at 0, 90, 180 and 270 degrees, drifting by degrees a cycle.

    By default Q and Qb drift by q_drift_deg and I and Ib hold still.
    """
    t = np.arange(cycles * STEPS) * PERIOD / STEPS
    cycle = t / PERIOD
    drifts = drifts or (0.0, q_drift_deg, 0.0, q_drift_deg)
    outputs = []
    for lag, drift in zip((0.0, 90.0, 180.0, 270.0), drifts):
        shift = lag + drift * cycle
        outputs.append(0.6 + 0.6 * np.tanh(4 * np.sin(2 * np.pi * (cycle - shift / 360.0))))
    return t, outputs


def tanks(cycles=30, leading=6):
    """I and Q tank voltages, Q leading I by 90 degrees for the first cycles and lagging it after."""
    t = np.arange(cycles * STEPS) * PERIOD / STEPS
    i_tank = 0.3 * np.sin(2 * np.pi * HERTZ * t)
    lag = np.where(t < leading * PERIOD, -0.25, 0.25)
    q_tank = 0.3 * np.sin(2 * np.pi * (HERTZ * t - lag))
    return t, i_tank, q_tank


def test_three_seeds_of_twenty_are_kicked_wrong():
    assert [seed for seed in range(1, 21) if iq.kicked_wrong(seed)] == [1, 8, 15]
    assert not iq.kicked_wrong(None)
    assert not iq.kicked_wrong(0)


def test_window_change_reads_a_drift():
    t, outputs = clocks(q_drift_deg=0.1)
    change = iq.window_change(t, outputs, 0.6, t[-1], PERIOD)
    assert change == pytest.approx(0.1 * iq.MEASURE_CYCLES, abs=0.05)
    t, outputs = clocks()
    assert iq.window_change(t, outputs, 0.6, t[-1], PERIOD) < 0.01


def test_window_change_sees_a_drift_of_either_sign():
    t, rising = clocks(q_drift_deg=0.05)
    t, falling = clocks(q_drift_deg=-0.05)
    assert iq.window_change(t, rising, 0.6, t[-1], PERIOD) == pytest.approx(0.4, abs=0.03)
    assert iq.window_change(t, falling, 0.6, t[-1], PERIOD) == pytest.approx(0.4, abs=0.03)


def test_window_change_takes_the_largest_phase_change_in_either_order():
    t, outputs = clocks(drifts=(0.0, 0.02, 0.06, 0.0))
    assert iq.window_change(t, outputs, 0.6, t[-1], PERIOD) == pytest.approx(0.48, abs=0.03)
    t, outputs = clocks(drifts=(0.0, 0.06, 0.02, 0.0))
    assert iq.window_change(t, outputs, 0.6, t[-1], PERIOD) == pytest.approx(0.48, abs=0.03)


def test_window_change_fails_without_two_windows():
    t, outputs = clocks(cycles=10)
    with pytest.raises(measure.MeasureError):
        iq.window_change(t, outputs, 0.6, t[-1], PERIOD)


def test_halves_drift_reads_half_a_window():
    t, outputs = clocks(cycles=iq.MEASURE_CYCLES, q_drift_deg=0.1)
    assert iq.halves_drift(t, outputs, 0.6) == pytest.approx(0.1 * iq.MEASURE_CYCLES / 2, abs=0.05)
    t, outputs = clocks(cycles=iq.MEASURE_CYCLES)
    assert iq.halves_drift(t, outputs, 0.6) < 0.01


def test_q_led_cycles_counts_the_wrong_sequence():
    t, i_tank, q_tank = tanks(leading=6)
    assert iq.q_led_cycles(t, i_tank, q_tank) == pytest.approx(6, abs=1)
    t, i_tank, q_tank = tanks(leading=0)
    assert iq.q_led_cycles(t, i_tank, q_tank) == 0


def test_q_led_cycles_sees_swapped_tanks():
    t, i_tank, q_tank = tanks(cycles=30, leading=0)
    assert iq.q_led_cycles(t, q_tank, i_tank) >= 28


def test_q_led_cycles_fails_on_a_dead_or_garbled_tank():
    t, i_tank, q_tank = tanks()
    with pytest.raises(measure.MeasureError):
        iq.q_led_cycles(t, i_tank, np.zeros_like(q_tank))
    garbled = q_tank.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        iq.q_led_cycles(t, i_tank, garbled)


RC_DECK = """* rc
v1 in 0 sin(0 1 1g)
r1 in out 1k
c1 out 0 1p
.end
"""


def test_pieces_keep_the_steps_of_one_run(tmp_path):
    whole = tmp_path / "whole"
    whole.mkdir()
    (whole / "rc.sp").write_text(RC_DECK.replace(".end", ".control\ntran 10p 20n 0 10p\n"
                                                 "wrdata rc.txt v(out)\n.endc\n.end"))
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=whole, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    t_whole, (v_whole,) = sim.read_wrdata(whole / "rc.txt", 1)

    transient = iq.Transient(tmp_path / "pieces", RC_DECK, 10.0, 20.0, saved=("v(out)",), data="rc.txt")
    try:
        t, _, finished = transient.run_to(300)
        assert t.size == 300 and not finished
        t, _, finished = transient.run_to(700)
        assert t.size == 700 and not finished
        t, (v,), finished = transient.run_to()
        assert finished
    finally:
        assert transient.close() == 0
    assert t.size == t_whole.size
    assert np.allclose(t, t_whole, rtol=0, atol=1e-15)
    assert np.allclose(v, v_whole, rtol=0, atol=1e-9)


def test_pieces_fail_on_an_ngspice_error(tmp_path):
    deck = RC_DECK.replace("r1 in out 1k", "r1 in out 1k\nm1 out in 0 0 nosuchmodel w=1u l=1u")
    transient = iq.Transient(tmp_path, deck, 10.0, 20.0, saved=("v(out)",), data="rc.txt")
    with pytest.raises(sim.SimError):
        try:
            transient.run_to(300)
        finally:
            transient.close()
    assert (tmp_path / "iq.log").exists()


def test_the_deck_starts_from_rest_on_trap_with_klu():
    deck = iq.testbench(17, 4, q_leads=False)
    options = [line for line in deck.splitlines() if line.startswith(".options")]
    assert options and "method=trap" in options[0] and "klu" in options[0].split()
    assert not re.search(r"(?im)^\.ic\b|\buic\b", deck)
    assert iq.testbench(17, 4, q_leads=True).replace(" 45)\n", " -90)\n") == deck
