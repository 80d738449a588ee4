"""The fine bench's own helpers: the band estimate, the steps and the run lengths."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import fine  # noqa: E402
from aitq import sim  # noqa: E402


class FakeCorner:
    vdd = 1.2

    def deck(self, title, body, stdcells=False):
        return body


def bands(first_hertz, step_per_code):
    """Mid-code frequencies of a bank whose 1/f^2 falls by the same amount each code."""
    return {code: (first_hertz ** -2 - step_per_code * code) ** -0.5 for code in range(32)}


@pytest.mark.parametrize("codes", [(31, 16), (16, 31), (3, 9)])
def test_band_estimate_finds_the_code_nearest_the_target(codes):
    table = bands(3.65e9, 6e-22)
    nearest = min(table, key=lambda code: abs(table[code] - 4.0e9))
    assert fine.nearest_band({code: table[code] for code in codes}) == nearest


def test_band_estimate_uses_the_two_readings_nearest_the_target():
    table = bands(3.65e9, 6e-22)
    # a reading far from the target, off the line, must not move the estimate
    readings = {0: 3.0e9, 16: table[16], 31: table[31]}
    assert fine.nearest_band(readings) == fine.nearest_band({16: table[16], 31: table[31]})


def test_band_estimate_is_clamped_to_the_bank():
    assert fine.nearest_band({16: 4.4e9, 31: 4.6e9}) == 0
    assert fine.nearest_band({0: 3.2e9, 16: 3.4e9}) == 31


@pytest.mark.parametrize("readings", [{16: 4.0e9}, {16: 4.2e9, 31: 4.1e9}, {16: 4.1e9, 31: 4.1e9}])
def test_band_estimate_fails_without_two_rising_readings(readings):
    with pytest.raises(sim.SimError):
        fine.nearest_band(readings)


def test_steps_are_differences_in_both_orders():
    hertz = {0: 4.0e9, 1: 4.0e9 + 120e3, 255: 4.03e9, 256: 4.03e9 - 20e3, 510: 4.06e9, 511: 4.06e9 + 300e3}
    found, read = fine.steps({f"f{code}_hz": value for code, value in hertz.items()})
    assert found["0->1"] == pytest.approx(120e3)
    assert found["255->256"] == pytest.approx(-20e3)
    assert found["510->511"] == pytest.approx(300e3)
    assert found["mean"] == pytest.approx((60e6 + 300e3) / 511)
    assert read == hertz


def test_steps_of_a_missing_code_fail():
    with pytest.raises(KeyError):
        fine.steps({"f0_hz": 4e9, "f1_hz": 4e9})


def test_band_runs_read_every_code_once_and_stop_past_their_last_rise():
    deck, span = fine.band_runs(FakeCorner(), 20, 4.0e9)
    stops = [float(value) for value in re.findall(r"(?m)^tran \S+ ([0-9.]+)n$", deck)]
    assert len(stops) == 6 and span == pytest.approx(sum(stops))
    for code, stop in zip((0, 1, 255, 256, 510, 511), stops):
        last = fine.FIRST_RISES[code] + fine.PERIODS
        assert f"meas tran f{code}_b when vi=0 rise={last}" in deck
        # fine 0 sits about 1 % under the mid code, so the run must reach its last rise at 2 % slow
        assert stop * 1e-9 > last / (0.98 * 4.0e9)
    assert deck.count("reset") == 6


def test_fine_runs_leave_out_the_samplers_and_comparators():
    for deck, _ in (fine.band_runs(FakeCorner(), 20, 4.0e9), fine.mid_run(FakeCorner(), 16),
                    fine.span_runs(FakeCorner(), 23, 4.0e9)):
        assert "sampler" not in deck and "amp_cmp" not in deck
        assert len(re.findall(r"(?m)^xbuf_\w+ .* clkbuf$", deck)) == 4
        assert len(re.findall(r"(?m)^xpk_[iq] .* peak_det$", deck)) == 2


def test_band_runs_step_gives_fifty_steps_a_cycle_at_fine_511():
    deck, _ = fine.band_runs(FakeCorner(), 20, 4.0e9)
    step_ps = float(re.search(r"(?m)^tran ([0-9.]+)p ", deck).group(1))
    assert 1e12 / (step_ps * 4.0e9 * 1.015) >= 50


def test_band_frequency_estimate_follows_the_line_and_keeps_readings():
    table = bands(3.65e9, 6e-22)
    readings = {16: table[16], 31: table[31]}
    assert fine.estimate_hertz(readings, 22) == pytest.approx(table[22], rel=1e-9)
    assert fine.estimate_hertz(readings, 9) == pytest.approx(table[9], rel=1e-9)
    assert fine.estimate_hertz(readings, 31) == readings[31]


def test_span_over_step_takes_the_larger_step_and_the_lesser_span():
    ends = {23: (3.958e9, 4.000e9), 24: (3.984e9, 4.028e9)}
    ratio, step = fine.span_over_step(ends)
    assert step == pytest.approx(28e6)
    assert ratio == pytest.approx(42e6 / 28e6)
    assert fine.span_over_step({24: ends[24], 23: ends[23]}) == (ratio, step)


@pytest.mark.parametrize("ends", [{23: (3.9e9, 3.95e9), 25: (4.0e9, 4.05e9)},
                                  {23: (3.9e9, 3.95e9), 24: (3.9e9, 3.95e9)}])
def test_span_over_step_fails_on_bands_apart_or_not_rising(ends):
    with pytest.raises(sim.SimError):
        fine.span_over_step(ends)


def test_span_runs_read_both_ends_early_and_settled():
    deck, span = fine.span_runs(FakeCorner(), 23, 4.0e9)
    stops = [float(value) for value in re.findall(r"(?m)^tran \S+ ([0-9.]+)n$", deck)]
    assert len(stops) == 2 and span == pytest.approx(sum(stops))
    last = fine.SPAN_FIRST_RISE + fine.SPAN_PERIODS
    for code in (0, 511):
        assert f"meas tran settled{code}_b when vi=0 rise={last}" in deck
        assert f"meas tran early{code}_a when vi=0 rise=11" in deck
    assert all(stop * 1e-9 > last / (0.98 * 4.0e9) for stop in stops)
    assert deck.count("reset") == 2
