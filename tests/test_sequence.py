import math

import numpy as np
import pytest

from aitq import sequence, sim

PERIOD = 1 / sequence.F_CLOCK


def levels(windows, values, vdd=1.2, step=1e-12):
    """A qlag waveform that sits at each case's value through its window and at half supply between."""
    t = np.arange(0, windows[-1][1] + step / 2, step)
    wave = np.full_like(t, vdd / 2)
    for (start, end), value in zip(windows, values):
        wave[(t >= start) & (t <= end)] = value
    return t, wave


def test_schedule_reads_the_end_of_each_case():
    windows, points, stop = sequence.schedule(sequence.CASES)
    assert len(windows) == len(sequence.CASES)
    assert windows[0][1] == pytest.approx(sequence.SETTLE_CYCLES * PERIOD)
    for start, end in windows:
        assert end - start == pytest.approx(sequence.READ_CYCLES * PERIOD)
    assert stop == pytest.approx(windows[-1][1])
    # each case's lag is reached before its window and held through it
    for (start, _), (lag, _) in zip(windows[1:], sequence.CASES[1:]):
        held = [value for at, value in points if at <= start]
        assert math.degrees(held[-1]) % 360 == pytest.approx(lag % 360)


def test_readings_of_a_right_detector():
    windows, _, _ = sequence.schedule(sequence.CASES)
    t, wave = levels(windows, [1.15 if high else 0.02 for _, high in sequence.CASES])
    found = sequence.readings(t, wave, windows, sequence.CASES, 1.2)
    assert [round(r["margin_v"], 6) for r in found] == [0.55, 0.58, 0.55, 0.58, 0.55, 0.58]


def test_readings_of_a_stuck_or_swapped_detector():
    windows, _, _ = sequence.schedule(sequence.CASES)
    t, stuck = levels(windows, [0.0] * len(windows))
    margins = [r["margin_v"] for r in sequence.readings(t, stuck, windows, sequence.CASES, 1.2)]
    assert sum(margin <= 0 for margin in margins) == 3
    t, swapped = levels(windows, [0.02 if high else 1.15 for _, high in sequence.CASES])
    margins = [r["margin_v"] for r in sequence.readings(t, swapped, windows, sequence.CASES, 1.2)]
    assert max(margins) < 0


def test_a_glitch_in_the_window_counts():
    windows, _, _ = sequence.schedule(sequence.CASES)
    t, wave = levels(windows, [1.15 if high else 0.02 for _, high in sequence.CASES])
    start, end = windows[1]
    wave[np.argmin(np.abs(t - (start + end) / 2))] = 0.9
    found = sequence.readings(t, wave, windows, sequence.CASES, 1.2)
    assert found[1]["margin_v"] == pytest.approx(-0.3)


@pytest.mark.parametrize("damage", ["short", "ragged", "reversed", "windows"])
def test_readings_of_bad_input_fail(damage):
    windows, _, _ = sequence.schedule(sequence.CASES)
    t, wave = levels(windows, [1.15 if high else 0.02 for _, high in sequence.CASES])
    if damage == "short":
        t, wave = t[: t.size // 2], wave[: t.size // 2]
    elif damage == "ragged":
        wave = wave[:-1]
    elif damage == "reversed":
        t = t[::-1]
    else:
        windows = windows[:-1]
    with pytest.raises(sim.SimError):
        sequence.readings(t, wave, windows, sequence.CASES, 1.2)


def test_detector_side_keeps_only_the_sequence_detectors():
    text = sequence.detector_side()
    instances = {line.split()[0].lower() for line in text.splitlines() if line[:1].lower() == "x"}
    assert {"xqlag", "xqdum", "xden"} <= instances
    assert not instances & {"xdco", "xbbpd", "xbuf_i", "xdiv2", "xbias", "xs_i0"}
    assert any(line.split()[:2] == [".subckt", "detector_side"] for line in text.splitlines())
