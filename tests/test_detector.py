import math

import numpy as np
import pytest

from aitq import detector
from aitq.detector import (DetectorError, channel_devices, decision_point, metastability_window, probed_subckt,
                           read_sweep, read_time, resolve_slope, regeneration_tau, summary, time_noise,
                           time_varying_noise)
from aitq.measure import MeasureError

PS = 1e-12
NS = 1e-9
VDD = 1.2


# decision point

def test_flip_at_known_offset():
    offsets = np.linspace(-10, 10, 21) * PS
    decisions = (offsets < 3.3 * PS).astype(int)
    assert decision_point(offsets, decisions) == pytest.approx(3.5 * PS, abs=1e-6 * PS)


def test_flip_on_uneven_offsets():
    offsets = np.array([-7.0, -2.0, 1.0, 5.0, 12.0]) * PS
    assert decision_point(offsets, [1, 1, 1, 0, 0]) == pytest.approx(3.0 * PS)
    assert decision_point(offsets, [1, 0, 0, 0, 0]) == pytest.approx(-4.5 * PS)


@pytest.mark.parametrize("decisions", [
    [1, 1, 1, 1, 1],        # no flip
    [0, 0, 0, 0, 0],
    [0, 0, 1, 1, 1],        # wrong sign
    [1, 0, 1, 0, 0],        # two flips
    [1, 1, 0.5, 0, 0],      # not a decision
    [1, 1, np.nan, 0, 0],
    [1, 1, 0, 0],           # one short
])
def test_flip_refused(decisions):
    with pytest.raises(MeasureError):
        decision_point(np.arange(5) * PS, decisions)


def test_flip_with_kickback_on_the_pins():
    offsets = np.array([0.0, 1.0, 1.6, 1.4, 2.5]) * PS
    assert decision_point(offsets, [1, 1, 1, 0, 0]) == pytest.approx(1.5 * PS)


def test_flip_on_the_way_down():
    offsets = np.linspace(10, -10, 21) * PS
    decisions = (offsets < 3.3 * PS).astype(int)
    assert decision_point(offsets, decisions) == pytest.approx(3.5 * PS, abs=1e-6 * PS)
    with pytest.raises(DetectorError):
        decision_point(offsets, 1 - decisions)


def test_offsets_must_move():
    with pytest.raises(DetectorError):
        decision_point(np.array([1.0, 2.0, 0.0, 1.0]) * PS, [1, 1, 0, 0])
    with pytest.raises(MeasureError):
        decision_point(None, [1, 0])


# regeneration

def growth(tau, sign=1.0, start=1e-3):
    t = np.linspace(0, 300 * PS, 3001)
    # a linear ramp while the input steers the front end, then exponential growth to the rail
    ramp = start * t / (50 * PS)
    grown = start * np.exp((t - 50 * PS) / tau)
    return t, sign * np.clip(np.where(t < 50 * PS, ramp, grown), 0, VDD)


@pytest.mark.parametrize("tau", [8 * PS, 20 * PS])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tau_of_known_growth(tau, sign):
    t, difference = growth(tau, sign)
    assert regeneration_tau(t, difference, 0.05 * VDD, 0.4 * VDD) == pytest.approx(tau, rel=0.01)


def test_tau_refused():
    t, difference = growth(10 * PS)
    with pytest.raises(DetectorError):
        regeneration_tau(t, difference * 0.1, 0.05 * VDD, 0.4 * VDD)   # never resolves
    with pytest.raises(DetectorError):
        regeneration_tau(t, difference[::-1], 0.05 * VDD, 0.4 * VDD)   # already resolved
    with pytest.raises(DetectorError):
        regeneration_tau(t, difference, 0.4 * VDD, 0.05 * VDD)
    with pytest.raises(MeasureError):
        regeneration_tau(t, difference[:-3], 0.05 * VDD, 0.4 * VDD)


# metastability window

def test_window_of_known_latch():
    window = metastability_window(0.1 * PS, 300 * PS, 3 * NS, 30 * PS)
    assert window == pytest.approx(2 * 0.1 * PS * math.exp(-90), rel=1e-9)
    assert metastability_window(-0.1 * PS, 300 * PS, 3 * NS, 30 * PS) == window


def test_window_grows_with_tau_and_shrinks_with_time():
    slow = metastability_window(0.1 * PS, 300 * PS, 1 * NS, 60 * PS)
    fast = metastability_window(0.1 * PS, 300 * PS, 1 * NS, 30 * PS)
    later = metastability_window(0.1 * PS, 300 * PS, 2 * NS, 60 * PS)
    assert fast < slow
    assert later < slow


def test_window_when_unresolved_at_deadline():
    assert metastability_window(0.2 * PS, 4 * NS, 3 * NS, 30 * PS) == pytest.approx(0.4 * PS)


@pytest.mark.parametrize("arguments", [(0.0, 1e-10, 1e-9, 1e-11), (1e-13, 1e-10, 1e-9, -1e-11),
                                       (1e-13, None, 1e-9, 1e-11), (1e-13, 1e-10, np.nan, 1e-11)])
def test_window_refused(arguments):
    with pytest.raises(MeasureError):
        metastability_window(*arguments)


# noise

def test_white_noise_through_one_pole():
    frequency = np.logspace(6, 13, 1401)
    density = np.full(frequency.size, (100e-9) ** 2)
    tau, slope = 20 * PS, 25e-3 / PS
    expected = math.sqrt((100e-9) ** 2 / (4 * tau)) / slope
    assert time_noise(frequency, density, tau, slope) == pytest.approx(expected, rel=0.01)
    assert time_noise(frequency, density, tau, -slope) == pytest.approx(expected, rel=0.01)
    assert time_noise(frequency, 4 * density, tau, slope) == pytest.approx(2 * expected, rel=0.01)


def test_noise_band_too_short():
    frequency = np.logspace(6, 10, 401)
    with pytest.raises(DetectorError):
        time_noise(frequency, np.full(frequency.size, 1e-14), 20 * PS, 25e9)


def test_noise_refused():
    frequency = np.logspace(6, 13, 101)
    density = np.full(frequency.size, 1e-14)
    with pytest.raises(DetectorError):
        time_noise(frequency, -density, 20 * PS, 25e9)
    with pytest.raises(DetectorError):
        time_noise(frequency, density, 20 * PS, 0.0)
    with pytest.raises(MeasureError):
        time_noise(frequency, density[:-1], 20 * PS, 25e9)


# summary over REF duties

def result(decision, hysteresis, window, tau):
    return {"decision": decision * PS, "hysteresis": hysteresis * PS, "window": window * PS, "tau": tau * PS}


def test_summary_takes_the_worst_in_either_order():
    wide = result(26.0, 0.1, 3e-30, 40.0)
    narrow = result(25.0, -0.4, 1e-50, 30.0)
    nominal = result(26.5, 0.2, 2e-40, 35.0)
    for order in ((0.4, wide, 0.6, narrow), (0.4, narrow, 0.6, wide)):
        figures = summary({0.5: nominal, order[0]: order[1], order[2]: order[3]})
        assert figures["decision"] == pytest.approx(26.5 * PS)
        assert figures["hysteresis"] == pytest.approx(-0.4 * PS)
        assert figures["window"] == pytest.approx(3e-30 * PS)
        assert figures["tau"] == pytest.approx(40.0 * PS)


def test_summary_refused():
    with pytest.raises(DetectorError):
        summary({0.4: result(26.0, 0.1, 1e-40, 30.0)})
    with pytest.raises(MeasureError):
        summary({0.5: {"decision": 26 * PS, "hysteresis": 0.0, "window": None, "tau": 30 * PS}})


# reading a sweep

def square(t, rises, high, edge=30 * PS):
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise + edge / 2) / edge, 0, 1)
                       * np.clip((rise + high + edge / 2 - t) / edge, 0, 1))
    return VDD * v


def synthetic_sweep(flip, duty=0.5, cycles=8, period=1 * NS, tau=15 * PS):
    """REF and DIV at the pins with DIV stepped by 2 ps a cycle, and a detector that reads 1 for DIV
    early of flip, whose front end regenerates with tau from an imbalance set by the offset."""
    t = np.linspace(0, (cycles + 1.5) * period, 200001)
    ref_rises = 0.2 * NS + period * np.arange(cycles + 1)
    offsets = (np.arange(cycles) - cycles / 2) * 2 * PS
    ref = square(t, ref_rises, duty * period)
    div = square(t, ref_rises[:-1] + offsets, period / 2)
    divb = VDD - div
    e = np.zeros_like(t)
    difference = np.zeros_like(t)
    for k, offset in enumerate(offsets):
        after = (t >= ref_rises[k]) & (t < ref_rises[k] + duty * period)
        sign = 1.0 if offset < flip else -1.0
        start = 1e-3 * max(abs(offset - flip) / PS, 1e-3)
        difference[after] = sign * np.clip(start * np.exp((t[after] - ref_rises[k]) / tau), 0, VDD)
        e[t >= ref_rises[k] + duty * period + 40 * PS] = VDD if offset < flip else 0.0
    sn = VDD / 2 - difference / 2
    sp = VDD / 2 + difference / 2
    return t, ref, div, e, sp, sn, divb, cycles, offsets


@pytest.mark.parametrize("flip", [-3.0 * PS, 1.0 * PS])
def test_sweep_reads_a_known_flip(flip):
    t, ref, div, e, sp, sn, divb, cycles, offsets = synthetic_sweep(flip)
    sweep = read_sweep(t, ref, div, e, sp, sn, divb, cycles, 0.5, VDD)
    assert sweep.offsets == pytest.approx(offsets, abs=0.01 * PS)
    assert decision_point(sweep.offsets, sweep.decisions) == pytest.approx(flip, abs=0.01 * PS)
    assert np.all(sweep.valid)
    assert np.nanmedian(sweep.tau) == pytest.approx(15 * PS, rel=0.05)
    assert sweep.deadline == pytest.approx(0.5 * NS, rel=0.01)


def test_sweep_reads_the_duty():
    t, ref, div, e, sp, sn, divb, cycles, _ = synthetic_sweep(0.0, duty=0.4)
    assert read_sweep(t, ref, div, e, sp, sn, divb, cycles, 0.4, VDD).deadline == pytest.approx(0.4 * NS, rel=0.01)
    with pytest.raises(DetectorError):
        read_sweep(t, ref, div, e, sp, sn, divb, cycles, 0.6, VDD)


def test_sweep_with_a_missing_div_edge():
    t, ref, div, e, sp, sn, divb, cycles, _ = synthetic_sweep(0.0)
    div[(t > 3 * NS) & (t < 3.8 * NS)] = 0.0
    with pytest.raises(DetectorError):
        read_sweep(t, ref, div, e, sp, sn, divb, cycles, 0.5, VDD)


def test_sweep_with_a_cut_record():
    t, ref, div, e, sp, sn, divb, cycles, _ = synthetic_sweep(0.0)
    with pytest.raises(MeasureError):
        read_sweep(t, ref, div, e[:-10], sp, sn, divb, cycles, 0.5, VDD)


def test_sweep_with_ref_and_div_swapped():
    # DIV then seems to move earlier while e reads 1 for the early cycles, so the flip is refused
    t, ref, div, e, sp, sn, divb, cycles, _ = synthetic_sweep(0.0)
    with pytest.raises(DetectorError):
        sweep = read_sweep(t, div, ref, e, sp, sn, divb, cycles, 0.5, VDD)
        decision_point(sweep.offsets, sweep.decisions)


# resolve time against offset

def test_resolve_slope_of_known_latch():
    point = 0.37 * PS
    offsets = point + np.array([-0.6, -0.5, -0.4, -0.3, -0.2, -0.1, -0.05, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5]) * PS
    early = 200 * PS - 30 * PS * np.log(np.abs(offsets - point) / PS)
    late = 150 * PS - 45 * PS * np.log(np.abs(offsets - point) / PS)
    resolve = np.where(offsets < point, early, late)
    assert resolve_slope(offsets, resolve, point) == pytest.approx(45 * PS, rel=1e-6)
    swapped = np.where(offsets < point, late, early)
    assert resolve_slope(offsets, swapped, point) == pytest.approx(45 * PS, rel=1e-6)


def test_resolve_slope_refused():
    offsets = np.linspace(-0.6, 0.6, 13) * PS + 0.05 * PS
    flat = np.full(offsets.size, 100 * PS)
    with pytest.raises(DetectorError):
        resolve_slope(offsets, flat, 0.0)
    with pytest.raises(DetectorError):
        resolve_slope(offsets, flat, 1 * PS)                 # flip outside the sweep
    with pytest.raises(DetectorError):
        resolve_slope(offsets[5:9], flat[5:9], 0.0)          # too few cycles
    with pytest.raises(MeasureError):
        resolve_slope(offsets, flat[:-1], 0.0)


# time-varying noise from the impulse sensitivity

def test_noise_of_a_flat_window():
    times = np.linspace(0, 100 * PS, 51)
    sensitivity = np.full(times.size, 2e12 * PS / 1e-15)      # 2 ps for each fC
    density = np.full(times.size, 8e-24)
    expected = math.sqrt(8e-24 / 2 * (2e12 * PS / 1e-15) ** 2 * 100 * PS)
    assert time_varying_noise(times, {"m1": sensitivity}, {"m1": density}) == pytest.approx(expected, rel=1e-9)
    assert time_varying_noise(times, {"m1": sensitivity}, {"m1": 4 * density}) == pytest.approx(2 * expected)


def test_noise_of_a_decaying_window_and_two_devices():
    times = np.linspace(0, 2000 * PS, 20001)
    tau = 50 * PS
    sensitivity = 1e12 * np.exp(-times / tau)
    density = np.full(times.size, 1e-23)
    one = math.sqrt(1e-23 / 2 * 1e24 * tau / 2)
    assert time_varying_noise(times, {"m1": sensitivity}, {"m1": density}) == pytest.approx(one, rel=1e-3)
    both = time_varying_noise(times, {"m1": sensitivity, "m2": -sensitivity}, {"m1": density, "m2": density})
    assert both == pytest.approx(math.sqrt(2) * one, rel=1e-3)


def test_noise_only_counts_while_sensitive():
    times = np.linspace(0, 100 * PS, 101)
    sensitivity = np.where(times < 50 * PS, 1e12, 0.0)
    quiet_late = np.where(times < 50 * PS, 1e-23, 0.0)
    noisy_late = np.where(times < 50 * PS, 1e-23, 1e-20)
    assert time_varying_noise(times, {"m1": sensitivity}, {"m1": noisy_late}) == pytest.approx(
        time_varying_noise(times, {"m1": sensitivity}, {"m1": quiet_late}), rel=0.05)


@pytest.mark.parametrize("times, sensitivities, densities", [
    (np.array([0.0, 1e-11, 5e-12]), {"m1": np.ones(3)}, {"m1": np.ones(3)}),      # not increasing
    (np.array([0.0]), {"m1": np.ones(1)}, {"m1": np.ones(1)}),
    (np.arange(3) * PS, {"m1": np.ones(3)}, {"m2": np.ones(3)}),                  # devices differ
    (np.arange(3) * PS, {}, {}),
    (np.arange(3) * PS, {"m1": np.ones(3)}, {"m1": -np.ones(3)}),
    (np.arange(3) * PS, {"m1": np.ones(2)}, {"m1": np.ones(3)}),                  # one short
    (np.arange(3) * PS, {"m1": np.array([1.0, np.nan, 1.0])}, {"m1": np.ones(3)}),
])
def test_time_varying_noise_refused(times, sensitivities, densities):
    with pytest.raises(MeasureError):
        time_varying_noise(times, sensitivities, densities)


def test_read_time():
    t = np.linspace(0, 500 * PS, 501)
    response = -1e-3 * np.exp(t / (80 * PS))
    expected = 80 * PS * math.log(10)
    assert read_time(t, response, 0.01) == pytest.approx(expected, abs=1.01 * PS)
    with pytest.raises(DetectorError):
        read_time(t, response, 10.0)
    with pytest.raises(MeasureError):
        read_time(t, response[:-1], 0.01)
    with pytest.raises(DetectorError):
        read_time(t, response, -0.01)


NETLIST = """* two cells
.subckt other a b
m1 a b 0 0 nmos
.ends other
.subckt bbpd ref div e vdd vss
xtail tl ref vss vss sg13_lv_nmos w=4u l=0.13u
xinp xp div tl vss sg13_lv_nmos w=2u l=0.13u
xlpp sn sp vdd vdd sg13_lv_pmos w=1u l=0.13u
xisp nsp sp vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xbuf e nsp vdd vss sg13g2_buf_1
.ends bbpd
"""


def test_channel_devices():
    devices = channel_devices(NETLIST, ("sp", "sn", "xp", "tl"))
    assert devices == {"xtail": ("tl", "vss", "sg13_lv_nmos"), "xinp": ("xp", "tl", "sg13_lv_nmos"),
                       "xlpp": ("sn", "vdd", "sg13_lv_pmos")}
    with pytest.raises(DetectorError):
        channel_devices(NETLIST, ("nowhere",))
    with pytest.raises(DetectorError):
        channel_devices(NETLIST.replace("bbpd", "pd"), ("sp",))


def test_probed_subckt():
    text = probed_subckt(NETLIST, ("sp", "tl"))
    assert text.startswith(".subckt bbpd_probed ref div e vdd vss sp tl\n")
    assert "xinp xp div tl vss" in text and "m1 a b" not in text and text.rstrip().endswith(".ends")
    with pytest.raises(DetectorError):
        probed_subckt(NETLIST, ("sp", "nowhere"))
    with pytest.raises(DetectorError):
        probed_subckt(NETLIST, ("vdd",))
    with pytest.raises(DetectorError):
        probed_subckt(NETLIST.replace(".ends bbpd", ""), ("sp",))


# balance search of the single-edge deck
class FlipAt(detector.Detector):
    """A deck whose outputs end high while DIV is early of flip_ps and low after, with no ngspice."""

    def __init__(self, flip_ps):
        self.flip_ps = flip_ps
        self.decks = []

    def _probe_runs(self, name, source_ps, runs, devices, end_ns=None):
        self.decks.append([run for run, _ in runs])
        results = {}
        for run, changes in runs:
            offset = source_ps + float(changes["shift"].removesuffix("p"))
            results[run] = (np.array([0.0, 1.0]), [np.array([0.0, VDD if offset < self.flip_ps else -VDD])])
        return results


@pytest.mark.parametrize("flip", [31.5664, 26.03, 33.79])
def test_balance_reruns_no_end(flip):
    deck = FlipAt(flip)
    point = deck.balance(29.8, {})
    width = 2 * detector.BALANCE_SPAN_PS / (detector.BALANCE_RUNS - 1) ** detector.BALANCE_DECKS
    assert abs(point - flip) < width / 2
    inner = [f"at{index}" for index in range(1, detector.BALANCE_RUNS - 1)]
    assert deck.decks[0] == [f"at{index}" for index in range(detector.BALANCE_RUNS)]
    assert deck.decks[1:] == [inner] * (detector.BALANCE_DECKS - 1)


def test_balance_outside_the_span():
    with pytest.raises(DetectorError):
        FlipAt(29.8 + 1.5 * detector.BALANCE_SPAN_PS).balance(29.8, {})
