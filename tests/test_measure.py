from pathlib import Path

import numpy as np
import pytest

from aitq import measure
from aitq.measure import (MeasureError, average_power, crossings, edge_offsets, frequency,
                          iq_phase_error, lock_time, periods, settle_time)
from aitq.measure import (cancel_time, first_difference, gain_within, interval_means, nearest_offsets, phase_slope,
                          window_frequency)
from aitq.sim import read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"
PS = 1e-12
NS = 1e-9


def grid(stop, points, seed=1):
    """Time points with uneven steps, as a simulator would write them."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def clock(t, hertz, lag_degrees=0.0, middle=0.6, amplitude=0.5):
    return middle + amplitude * np.sin(2 * np.pi * hertz * t - np.radians(lag_degrees))


def broken_times(t):
    backwards = t.copy()
    backwards[10], backwards[11] = backwards[11], backwards[10]
    repeated = t.copy()
    repeated[11] = repeated[10]
    holed = t.copy()
    holed[-3] = np.nan
    return [None, np.empty(0), t[:1], backwards, repeated, holed, t.reshape(1, -1)]


def broken_signals(v):
    holed = v.copy()
    holed[len(v) // 2] = np.nan
    spiked = v.copy()
    spiked[len(v) // 3] = np.inf
    return [None, np.empty(0), v[:-5], holed, spiked, np.vstack([v, v]), ["a"] * len(v)]


def refuses(measure, t, signals, *rest):
    """Break the time vector, then each signal in turn, and expect every call to fail."""
    for times in broken_times(t):
        with pytest.raises(MeasureError):
            measure(times, *signals, *rest)
    for index in range(len(signals)):
        for broken in broken_signals(signals[index]):
            trial = list(signals)
            trial[index] = broken
            with pytest.raises(MeasureError):
                measure(t, *trial, *rest)


# crossings

def test_crossings_of_sine():
    t = grid(4 * NS, 4001)
    v = clock(t, 1e9)
    rise = crossings(t, v, 0.6, "rise")
    fall = crossings(t, v, 0.6, "fall")
    assert rise == pytest.approx([1 * NS, 2 * NS, 3 * NS], abs=0.05 * PS)
    assert fall == pytest.approx([0.5 * NS, 1.5 * NS, 2.5 * NS, 3.5 * NS], abs=0.05 * PS)


def test_crossings_count_ringing_once():
    t = np.linspace(0, 3 * NS, 3001)
    v = np.interp(t, [0, 1 * NS, 1.1 * NS, 1.5 * NS, 1.6 * NS, 3 * NS], [0, 0, 0.5, 0.5, 1.2, 1.2])
    ringing = np.where((t > 1.1 * NS) & (t < 1.5 * NS), 0.02 * np.sin(2 * np.pi * 20e9 * t), 0)
    v = v + ringing
    assert len(crossings(t, v, 0.5, "rise", hysteresis=0)) > 2
    rise = crossings(t, v, 0.5, "rise")
    assert len(rise) == 1
    assert 1.1 * NS <= rise[0] <= 1.6 * NS
    assert len(crossings(t, v, 0.5, "fall")) == 0


def test_crossings_refuse_bad_input():
    t = grid(4 * NS, 401)
    v = clock(t, 1e9)
    refuses(crossings, t, [v], 0.6, "rise")
    for edge in ("up", "RISE", None):
        with pytest.raises(MeasureError):
            crossings(t, v, 0.6, edge)
    for level in (None, np.nan, "mid"):
        with pytest.raises(MeasureError):
            crossings(t, v, level, "rise")
    with pytest.raises(MeasureError):
        crossings(t, v, 0.6, "rise", hysteresis=-0.1)


# frequency and periods

def test_frequency_of_sine():
    t = grid(5 * NS, 5001)
    assert frequency(t, clock(t, 4e9), 0.6) == pytest.approx(4e9, rel=1e-6)
    assert periods(t, clock(t, 4e9), 0.6) == pytest.approx(np.full(18, 250 * PS), abs=0.05 * PS)


def test_frequency_skips_start():
    t = grid(4 * NS, 8001)
    start = 1 * NS
    slow = clock(t, 2e9)
    fast = clock(t - start, 4e9)
    v = np.where(t < start, slow, fast)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6, skip=0)
    assert frequency(t, v, 0.6, skip=3) == pytest.approx(4e9, rel=1e-6)


def test_frequency_refuses_dropout_and_short_record():
    t = grid(5 * NS, 5001)
    v = clock(t, 4e9)
    v[(t > 2 * NS) & (t < 2.3 * NS)] = 0.1
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6)
    t = grid(0.6 * NS, 601)
    with pytest.raises(MeasureError):
        frequency(t, clock(t, 4e9), 0.6)
    with pytest.raises(MeasureError):
        frequency(t, np.full(t.size, 0.6), 0.6)
    t = grid(5 * NS, 5001)
    for skip in (-1, 1.5, None, True):
        with pytest.raises(MeasureError):
            frequency(t, clock(t, 4e9), 0.6, skip=skip)
    refuses(frequency, t, [clock(t, 4e9)], 0.6)


# edge offsets

@pytest.mark.parametrize("delay", [25 * PS, -25 * PS])
def test_edge_offsets_sign(delay):
    t = grid(80 * NS, 40001)
    ref = clock(t, 125e6)
    div = clock(t - delay, 125e6)
    times, offsets = edge_offsets(t, ref, div, 0.6)
    assert len(times) >= 8
    assert offsets == pytest.approx(np.full(len(offsets), delay), abs=0.1 * PS)


def test_edge_offsets_follow_a_changing_delay():
    t = grid(80 * NS, 40001)
    ref = clock(t, 125e6)
    delay = np.where(t < 40 * NS, 300 * PS, -200 * PS)
    times, offsets = edge_offsets(t, ref, clock(t - delay, 125e6), 0.6)
    assert offsets[times < 39 * NS] == pytest.approx(300 * PS, abs=0.1 * PS)
    assert offsets[times > 41 * NS] == pytest.approx(-200 * PS, abs=0.1 * PS)


def test_edge_offsets_refuse_missing_div_edges():
    t = grid(80 * NS, 40001)
    ref = clock(t, 125e6)
    div = clock(t - 25 * PS, 125e6)
    gap = div.copy()
    gap[(t > 30 * NS) & (t < 40 * NS)] = 0.1
    with pytest.raises(MeasureError):
        edge_offsets(t, ref, gap, 0.6)
    with pytest.raises(MeasureError):
        edge_offsets(t, ref, np.full(t.size, 0.1), 0.6)
    with pytest.raises(MeasureError):
        edge_offsets(t, np.full(t.size, 0.1), div, 0.6)
    refuses(edge_offsets, t, [ref, div], 0.6)


# settling

def test_settle_time_of_exponential():
    tau = 100 * PS
    t = grid(3 * NS, 3001)
    v = 1 - np.exp(-t / tau)
    assert settle_time(t, v, 0.01) == pytest.approx(tau * np.log(100), abs=0.2 * PS)
    assert settle_time(t, v, 0.01, target=1.0) == pytest.approx(tau * np.log(100), abs=0.2 * PS)
    assert settle_time(t, 2 + np.exp(-t / tau), 0.001) == pytest.approx(tau * np.log(1000), abs=0.2 * PS)


def test_settle_time_waits_for_last_excursion():
    t = np.linspace(0, 10 * NS, 1001)
    for first, second in ((0.5, 0.05), (0.05, 0.5)):
        v = np.zeros(t.size)
        v[np.abs(t - 2 * NS) < 0.05 * NS] = first
        v[np.abs(t - 4 * NS) < 0.05 * NS] = second
        assert 4 * NS < settle_time(t, v, 0.02) < 4.1 * NS


def test_settle_time_of_sampled_sequence():
    times = np.arange(60) * 8 * NS
    offsets = 25 * PS * np.exp(-times / (40 * NS)) * np.cos(2 * np.pi * times / (100 * NS))
    settled = settle_time(times, offsets, 1 * PS, target=0.0)
    outside = times[np.abs(offsets) > 1 * PS]
    assert outside[-1] < settled <= outside[-1] + 8 * NS


def test_settle_time_refuses_unsettled_or_short_record():
    t = grid(3 * NS, 3001)
    with pytest.raises(MeasureError):
        settle_time(t, t / NS, 0.01)
    with pytest.raises(MeasureError):
        settle_time(t, np.sin(2 * np.pi * t / NS), 0.01, target=0.0)
    late = np.where((t > 2.6 * NS) & (t < 2.7 * NS), 0.5, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, late, 0.01, target=0.0)
    assert settle_time(t, late, 0.01, target=0.0, tail=0.05) == pytest.approx(2.7 * NS, abs=3 * PS)
    with pytest.raises(MeasureError):
        settle_time(t[:5], np.zeros(5), 0.01)
    for band in (0, -0.01, np.nan, None):
        with pytest.raises(MeasureError):
            settle_time(t, np.zeros(t.size), band)
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros(t.size), 0.01, target=np.nan)
    refuses(settle_time, t, [1 - np.exp(-t / (100 * PS))], 0.01)


# lock

def test_lock_time_takes_final_rise():
    t = grid(1000 * NS, 20001)
    edges = [0, 299.9, 300.1, 349.9, 350.1, 399.9, 400.1, 1000]
    lock = np.interp(t, np.array(edges) * NS, [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert lock_time(t, lock, 0.6) == pytest.approx(400 * NS, abs=0.01 * NS)
    assert lock_time(t, np.where(t > 500 * NS, 0.0, lock), 0.6) is None
    assert lock_time(t, np.full(t.size, 1.2), 0.6) == 0.0
    assert lock_time(t, np.zeros(t.size), 0.6) is None


def test_lock_time_refuses_bad_input():
    t = grid(1000 * NS, 2001)
    lock = np.where(t > 400 * NS, 1.2, 0.0)
    refuses(lock_time, t, [lock], 0.6)
    with pytest.raises(MeasureError):
        lock_time(t, lock, np.nan)


# power

def test_average_power_dc_both_signs():
    t = grid(10 * NS, 501)
    assert average_power(t, np.full(t.size, -2e-3), 1.2, 1 * NS, 9 * NS) == pytest.approx(2.4e-3, rel=1e-12)
    assert average_power(t, np.full(t.size, 2e-3), 1.2, 1 * NS, 9 * NS) == pytest.approx(-2.4e-3, rel=1e-12)


def test_average_power_sine_plus_dc():
    t = grid(10 * NS, 20001)
    omega = 2 * np.pi * 1e9
    current = -(2e-3 + 1e-3 * np.sin(omega * t))
    t0, t1 = 1.1 * NS, 3.4 * NS
    exact = 1.2 * (2e-3 + 1e-3 * (np.cos(omega * t0) - np.cos(omega * t1)) / (omega * (t1 - t0)))
    assert average_power(t, current, 1.2, t0, t1) == pytest.approx(exact, rel=1e-5)
    volts = 1.2 + 0.1 * np.sin(omega * t)
    assert average_power(t, current, volts, 2 * NS, 8 * NS) == pytest.approx(2.45e-3, rel=1e-5)


def test_average_power_refuses_bad_window_and_input():
    t = grid(10 * NS, 501)
    current = np.full(t.size, -2e-3)
    for t0, t1 in ((5 * NS, 5 * NS), (6 * NS, 5 * NS), (-1 * NS, 5 * NS), (5 * NS, 11 * NS),
                   (5 * NS, 5.01 * NS), (None, 5 * NS)):
        with pytest.raises(MeasureError):
            average_power(t, current, 1.2, t0, t1)
    for volts in (None, np.nan, "vdd", np.full(t.size - 1, 1.2)):
        with pytest.raises(MeasureError):
            average_power(t, current, volts, 1 * NS, 9 * NS)
    refuses(average_power, t, [current], 1.2, 1 * NS, 5 * NS)
    refuses(average_power, t, [current, np.full(t.size, 1.2)], 1 * NS, 5 * NS)


def test_ngspice_record():
    t, (supply, sink, sine, out) = read_wrdata(CASES / "supplies.txt", 4)
    assert average_power(t, supply, 1.2, 0.5 * NS, 2.5 * NS) == pytest.approx(1.44e-3, rel=1e-6)
    assert average_power(t, sink, 0.5, 0.5 * NS, 2.5 * NS) == pytest.approx(-0.5e-3, rel=1e-6)
    assert average_power(t, sine, 1.0, 1 * NS, 3 * NS) == pytest.approx(2e-3, rel=1e-3)

    # 10 ps ramp from 100 ps into 100 ps RC, so the tail is 1.0517 exp(-(t - 100 ps) / tau)
    assert settle_time(t, out, 0.01) == pytest.approx(100 * PS + 100 * PS * np.log(105.17), abs=2 * PS)


# I/Q phase

def quadrature(t, lags=(0, 87, 180, 270), hertz=4e9):
    return [clock(t, hertz, lag) for lag in lags]


def test_iq_error_of_87_degrees():
    t = grid(10 / 4e9, 2001)
    error, phases = iq_phase_error(t, *quadrature(t), 0.6)
    assert error == pytest.approx(3.0, abs=0.02)
    assert phases == pytest.approx((0, 87, 180, 270), abs=0.02)


@pytest.mark.parametrize("lags, worst", [
    ((0, 88, 180, 274), 4.0), ((0, 86, 180, 272), 4.0),
    ((0, 90, 177, 271), 3.0), ((0, 91, 183.5, 270), 3.5), ((0, 89, 182, 270), 2.0),
])
def test_iq_error_takes_worst(lags, worst):
    t = grid(10 / 4e9, 2001)
    error, phases = iq_phase_error(t, *quadrature(t, lags), 0.6)
    assert error == pytest.approx(worst, abs=0.02)
    assert phases == pytest.approx(lags, abs=0.02)


@pytest.mark.parametrize("lag", [1.5, 3.0, 6.0])
def test_iq_error_scales_with_lag(lag):
    t = grid(10 / 4e9, 2001)
    error, phases = iq_phase_error(t, *quadrature(t, (0, 90 - lag, 180, 270)), 0.6)
    assert error == pytest.approx(lag, abs=0.02)
    assert phases[1] == pytest.approx(90 - lag, abs=0.02)


def test_iq_error_on_i_moves_the_others():
    t = grid(10 / 4e9, 2001)
    error, phases = iq_phase_error(t, *quadrature(t, (3, 90, 180, 270)), 0.6)
    assert error == pytest.approx(3.0, abs=0.02)
    assert phases == pytest.approx((0, 87, 177, 267), abs=0.02)


def test_iq_swap_flips_sign():
    t = grid(10 / 4e9, 2001)
    i, q, ib, qb = quadrature(t)
    assert iq_phase_error(t, i, q, ib, qb, 0.6)[1][1] == pytest.approx(87, abs=0.02)
    error, phases = iq_phase_error(t, q, i, qb, ib, 0.6)
    assert phases[1] == pytest.approx(-87, abs=0.02)
    assert error == pytest.approx(177, abs=0.02)


def test_iq_wrong_sequence_reads_180():
    t = grid(10 / 4e9, 2001)
    error, phases = iq_phase_error(t, *quadrature(t, (0, -90, 180, 90)), 0.6)
    assert error == pytest.approx(180, abs=0.1)
    assert phases[1] == pytest.approx(-90, abs=0.1) or phases[1] == pytest.approx(270, abs=0.1)


def test_iq_square_clocks():
    t = grid(10 / 4e9, 4001)
    outputs = [0.57 + 0.57 * np.tanh(4 * (clock(t, 4e9, lag) - 0.6)) for lag in (0, 92.5, 180, 270)]
    error, phases = iq_phase_error(t, *outputs, 0.57)
    assert error == pytest.approx(2.5, abs=0.05)
    assert phases == pytest.approx((0, 92.5, 180, 270), abs=0.05)


def test_iq_refuses_truncated_waveforms():
    t = grid(10 / 4e9, 2001)
    i, q, ib, qb = quadrature(t)
    short = t < 1.8 / 4e9
    with pytest.raises(MeasureError):
        iq_phase_error(t[short], i[short], q[short], ib[short], qb[short], 0.6)
    with pytest.raises(MeasureError):
        iq_phase_error(t, i, q[:1500], ib, qb, 0.6)
    stopped = np.where(t < 5 / 4e9, q, 0.1)
    with pytest.raises(MeasureError):
        iq_phase_error(t, i, stopped, ib, qb, 0.6)
    late = np.where(t > 4 / 4e9, qb, 0.1)
    with pytest.raises(MeasureError):
        iq_phase_error(t, i, q, ib, late, 0.6)
    wander = 90 + 200 * np.sin(np.pi * t / t[-1]) ** 2
    with pytest.raises(MeasureError):
        iq_phase_error(t, i, clock(t, 4e9, wander), ib, qb, 0.6)
    for hertz in (4.2e9, 4.08e9):
        with pytest.raises(MeasureError):
            iq_phase_error(t, i, q, clock(t, hertz, 180), qb, 0.6)
    with pytest.raises(MeasureError):
        iq_phase_error(t, i, q, ib, qb, 2.0)


def test_iq_refuses_other_frequencies():
    t = grid(10 / 4e9, 4001)
    i, q, ib, qb = quadrature(t)
    for hertz in (8e9, 2e9):
        with pytest.raises(MeasureError):
            iq_phase_error(t, i, clock(t, hertz, 90), ib, qb, 0.6)
        with pytest.raises(MeasureError):
            iq_phase_error(t, clock(t, hertz), q, ib, qb, 0.6)


def test_iq_ngspice_record():
    t, (i, q, ib, qb) = read_wrdata(CASES / "quadrature.txt", 4)
    error, phases = iq_phase_error(t, i, q, ib, qb, 0.6)
    assert error == pytest.approx(3.0, abs=0.02)
    assert phases == pytest.approx((0, 87, 180, 270), abs=0.02)
    assert iq_phase_error(t, q, i, qb, ib, 0.6)[1][1] == pytest.approx(-87, abs=0.02)
    short = t < 0.4e-9
    with pytest.raises(MeasureError):
        iq_phase_error(t[short], i[short], q[short], ib[short], qb[short], 0.6)


def test_iq_refuses_garbled_input():
    t = grid(10 / 4e9, 2001)
    i, q, ib, qb = quadrature(t)
    refuses(iq_phase_error, t, [i, q, ib, qb], 0.6)
    for level in (None, np.nan):
        with pytest.raises(MeasureError):
            iq_phase_error(t, i, q, ib, qb, level)
    with pytest.raises(MeasureError):
        iq_phase_error(t, i, q, ib, qb, 0.6, cycles=0)


# DCO frequency over a window

def test_window_frequency_of_sine():
    t = grid(20 * NS, 20001)
    hertz, drift = window_frequency(t, clock(t, 4e9), 0.6, 5 * NS, 15 * NS)
    assert hertz == pytest.approx(4e9, rel=1e-6)
    assert abs(drift) < 2e3


@pytest.mark.parametrize("sweep", [2e6, -5e6])
def test_window_frequency_reads_drift(sweep):
    t = grid(20 * NS, 40001)
    rate = sweep / (10 * NS)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * (4e9 * t + 0.5 * rate * (t - 5 * NS) ** 2))
    hertz, drift = window_frequency(t, v, 0.6, 5 * NS, 15 * NS)
    assert hertz == pytest.approx(4e9 + sweep / 2, rel=2e-5)
    assert drift == pytest.approx(sweep, rel=0.02)


def test_window_frequency_refuses_empty_window_and_input():
    t = grid(20 * NS, 20001)
    v = clock(t, 4e9)
    for start, stop in ((5 * NS, 5 * NS), (15 * NS, 5 * NS), (19.9 * NS, 20 * NS), (None, 5 * NS)):
        with pytest.raises(MeasureError):
            window_frequency(t, v, 0.6, start, stop)
    refuses(window_frequency, t, [v], 0.6, 5 * NS, 15 * NS)


# check pair

def test_nearest_offsets_pair_each_edge():
    ref = np.array([10, 18, 26]) * NS
    div = ref + np.array([34, 4, -10]) * PS
    offsets, paired = nearest_offsets(ref, np.concatenate(([2 * NS], div)), 2 * NS)
    assert offsets == pytest.approx(np.array([34, 4, -10]) * PS, abs=1e-15)
    assert paired == pytest.approx(div)


def test_nearest_offsets_refuse_missing_edge():
    ref = np.array([10, 18, 26]) * NS
    div = ref + 20 * PS
    with pytest.raises(MeasureError):
        nearest_offsets(ref, div[:2], 2 * NS)
    with pytest.raises(MeasureError):
        nearest_offsets(ref, div, 10 * PS)
    for broken in (None, [], [np.nan, 1, 2], div[::-1]):
        with pytest.raises(MeasureError):
            nearest_offsets(ref, broken, 2 * NS)
        with pytest.raises(MeasureError):
            nearest_offsets(broken, div, 2 * NS)


def test_interval_means_of_steps():
    t = grid(10 * NS, 2001)
    code = np.where(t < 3 * NS, 0.0, 10.0)
    means = interval_means(t, code, np.array([0, 4, 8]) * NS)
    assert means == pytest.approx([2.5, 10], abs=0.01)


def test_interval_means_refuse_bad_edges_and_input():
    t = grid(10 * NS, 2001)
    code = np.where(t < 3 * NS, 0.0, 10.0)
    for edges in ([1 * NS], [4 * NS, 2 * NS], [1 * NS, 11 * NS], None):
        with pytest.raises(MeasureError):
            interval_means(t, code, edges)
    refuses(interval_means, t, [code], np.array([1, 4]) * NS)


def test_first_difference_finds_the_split():
    t_a = grid(10 * NS, 2001, seed=2)
    t_b = grid(10 * NS, 1501, seed=3)
    a = np.where(t_a < 5 * NS, 256, 273)
    b = np.where(t_b < 5 * NS, 256, 240)
    assert first_difference(t_a, a, t_b, b) == pytest.approx(5 * NS, abs=0.02 * NS)
    with pytest.raises(MeasureError):
        first_difference(t_a, a, t_a, a)


def test_first_difference_skips_a_short_skew():
    t = grid(10 * NS, 4001, seed=2)
    a = np.where(t < 2 * NS, 256, 273) + np.where(t < 6 * NS, 0, 16)
    b = np.where(t < 2.03 * NS, 256, 273) - np.where(t < 6 * NS, 0, 17)
    glitch = np.where((t > 3 * NS) & (t < 3.02 * NS), 64, 0)
    assert first_difference(t, a, t, b) == pytest.approx(2 * NS, abs=0.01 * NS)
    assert first_difference(t, a + glitch, t, b, 24) == pytest.approx(3 * NS, abs=0.01 * NS)
    assert first_difference(t, a + glitch, t, b, 24, 1 * NS) == pytest.approx(6 * NS, abs=0.01 * NS)
    with pytest.raises(MeasureError):
        first_difference(t, a, t, b, 40)
    with pytest.raises(MeasureError):
        first_difference(t, a, t, b, 24, 5 * NS)


def pair(gain, cycles=6, split=2, beta=16.5, common=-4.9 * PS):
    """Errors and cycle code means of a check pair whose DCO moves gain seconds a cycle an LSB."""
    late = np.zeros(cycles - 1)
    early = np.zeros(cycles - 1)
    late[split:] = beta + 0.5 * np.arange(cycles - 1 - split)
    early[split:] = -beta - 0.5 * np.arange(cycles - 1 - split)
    late[split - 1] = early[split - 1] = 16.5
    errors = []
    for start, codes in ((15 * PS, late), (-15 * PS, early)):
        error = [start]
        for code in codes:
            error.append(error[-1] + common - gain * code)
        errors.append(np.array(error))
    return errors[0], errors[1], late, early


EXPECTED = 105e3 * 8 * NS / 4e9


def test_phase_slope_reads_the_gain_in_both_orders():
    late_error, early_error, late, early = pair(EXPECTED)
    slope, residual = phase_slope(late_error, early_error, late, early)
    assert slope == pytest.approx(EXPECTED, rel=1e-9)
    assert residual < 1e-18
    assert gain_within(slope, EXPECTED, 0.25)
    assert phase_slope(early_error, late_error, early, late)[0] == pytest.approx(EXPECTED, rel=1e-9)


@pytest.mark.parametrize("gain", [2 * EXPECTED, EXPECTED / 2, -EXPECTED])
def test_phase_slope_fails_a_wrong_gain_or_sign(gain):
    slope, _ = phase_slope(*pair(gain))
    assert slope == pytest.approx(gain, rel=1e-9)
    assert not gain_within(slope, EXPECTED, 0.25)


def test_phase_slope_refuses_garbled_pairs():
    late_error, early_error, late, early = pair(EXPECTED)
    with pytest.raises(MeasureError):
        phase_slope(late_error, early_error, late, late)
    with pytest.raises(MeasureError):
        phase_slope(late_error[:-1], early_error, late, early)
    with pytest.raises(MeasureError):
        phase_slope(late_error, early_error, late[:-1], early[:-1])
    holed = late_error.copy()
    holed[3] = np.nan
    for broken in (None, [], holed):
        with pytest.raises(MeasureError):
            phase_slope(broken, early_error, late, early)
    with pytest.raises(MeasureError):
        gain_within(EXPECTED, 0.0, 0.25)


def test_cancel_time_inside_and_past_the_record():
    falling = np.array([30, 30, 30, 22.5, 15, 7.5, -0.5, -8]) * PS
    assert cancel_time(falling) == pytest.approx(5 + 7.5 / 8, rel=1e-9)
    assert cancel_time(falling[:5]) == pytest.approx(6, rel=1e-9)
    assert cancel_time(falling[:5]) != pytest.approx(cancel_time(np.array([30, 30, 30, 15, 0]) * PS))


def test_cancel_time_refuses_a_difference_that_does_not_fall():
    for broken in (np.array([30, 30, 31]) * PS, np.array([-30, -20, -10]) * PS, np.array([30, 20]) * PS,
                   None, [30 * PS, np.nan, 10 * PS]):
        with pytest.raises(MeasureError):
            cancel_time(broken)


def test_vector_checks_size_and_raises_the_given_error():
    class OwnError(ValueError):
        pass

    assert measure._vector("x", [1, 2, 3], 3).tolist() == [1.0, 2.0, 3.0]
    with pytest.raises(MeasureError, match="has 2 entries, not 3"):
        measure._vector("x", [1, 2], 3)
    for broken in (None, [], [[1.0, 2.0]], [1.0, np.inf], ["a"]):
        with pytest.raises(OwnError):
            measure._vector("x", broken, error=OwnError)
