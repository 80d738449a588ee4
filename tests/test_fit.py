import dataclasses
import math

import numpy as np
import pytest
from scipy import signal

from aitq import fit, model

F_REF = model.F_REF


def lc_bands(l_henry=1.5e-9, c_max=1.1e-12, steps=(9e-15, 18e-15, 36e-15, 72e-15, 144e-15)):
    def frequency(code):
        c = c_max - sum(step for k, step in enumerate(steps) if code >> k & 1)
        return 1 / (2 * math.pi * math.sqrt(l_henry * c))
    return frequency


def test_band_table_is_exact_for_an_lc_tank():
    frequency = lc_bands()
    probes = {code: frequency(code) for code in (0, 1, 3, 7, 15, 31)}
    bands, lsbs, error = fit.band_table(probes, 20, frequency(20), 110e3)
    assert bands == pytest.approx([frequency(code) for code in range(32)], rel=1e-12)
    assert error == pytest.approx(0, abs=1e-12)
    assert lsbs[20] == pytest.approx(110e3)
    assert lsbs[31] / lsbs[0] == pytest.approx((bands[31] / bands[0]) ** 3)


def test_band_table_follows_its_anchor():
    frequency = lc_bands()
    probes = {code: frequency(code) for code in (0, 1, 3, 7, 15, 31)}
    bands, _, error = fit.band_table(probes, 12, 1.01 * frequency(12), 110e3)
    assert error == pytest.approx(0.01, rel=1e-9)
    assert bands[3] == pytest.approx(1.01 * frequency(3))


def test_band_table_refuses_garbled_probes():
    frequency = lc_bands()
    probes = {code: frequency(code) for code in (0, 1, 3, 7, 15, 31)}
    with pytest.raises(fit.FitError):
        fit.band_table({**probes, 15: frequency(40 % 32) / 2}, 12, frequency(12), 110e3)
    with pytest.raises(fit.FitError):
        fit.band_table({code: probes[code] for code in (0, 1, 3, 7, 15)}, 12, frequency(12), 110e3)
    with pytest.raises(fit.FitError):
        fit.band_table({**probes, 7: math.nan}, 12, frequency(12), 110e3)


def plant_phase(walk_s, flicker_s, cycles=65536, seed=3):
    """The model plant at exactly 4.000 GHz with only its DCO noise on, DIV phase a cycle."""
    base = model.parameters("tt")
    band = [4e9 - 256 * 100e3] * 32
    params = dataclasses.replace(base.noiseless(), band_hz=band, kf_hz=[100e3] * 32, walk_s=walk_s,
                                 flicker_s=flicker_s)
    plant = model.Plant(params, seed)
    return np.array([plant.cycle(10, 256).div_phase_s for _ in range(cycles)])


def measured_ssb(phase, at_hz):
    frequency, density = signal.welch(phase, fs=F_REF, nperseg=16384, detrend="linear")
    near = (frequency > at_hz / 1.4) & (frequency < at_hz * 1.4)
    return np.mean(density[near]) * (2 * math.pi * 4e9) ** 2 / 2


def test_model_ssb_matches_the_plant_walk():
    phase = plant_phase(60e-15, 0.0)
    expected = fit.model_ssb([1e6], 60e-15, 0.0, 4e9)[0]
    assert measured_ssb(phase, 1e6) == pytest.approx(expected, rel=0.25)


def test_flicker_per_cycle_gives_the_plant_its_slope():
    level = 3e5
    flicker = fit.flicker_per_cycle(level, 4e9)
    assert fit.model_ssb([300e3], 0.0, flicker, 4e9)[0] == pytest.approx(level / 300e3 ** 3, rel=1e-9)
    phase = plant_phase(0.0, flicker)
    assert measured_ssb(phase, 300e3) == pytest.approx(level / 300e3 ** 3, rel=0.3)
    assert measured_ssb(phase, 60e3) > 20 * measured_ssb(phase, 600e3)


def lowpass(frequencies, corner):
    return 1 / np.sqrt(1 + (np.asarray(frequencies) / corner) ** 2)


def test_transfer_reads_each_tone():
    cycles = 8192
    tones = fit.tones([0.3e6, 1e6, 3e6], cycles)
    source = fit.tone_modulation(tones, 1e-12, cycles)
    gains = np.array([0.9, 0.6, 0.2])
    k = np.arange(cycles)
    output = sum(1e-12 * gain * np.sin(2 * np.pi * f * k / F_REF + np.pi * index ** 2 / 3 - 0.3)
                 for index, (f, gain) in enumerate(zip(tones, gains)))
    assert fit.transfer(source, output, tones) == pytest.approx(gains, rel=1e-6)
    assert fit.transfer(output, source, tones) == pytest.approx(1 / gains, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.transfer(source, output, tones + 1e3)
    output[5] = math.nan
    with pytest.raises(fit.FitError):
        fit.transfer(source, output, tones)


def test_bandwidth_of_a_first_order_loop():
    tones = np.geomspace(0.1e6, 8e6, 13)
    bandwidth, peaking = fit.bandwidth_and_peaking(tones, lowpass(tones, 2e6))
    assert bandwidth == pytest.approx(2e6, rel=0.03)
    assert peaking == 0.0
    with pytest.raises(fit.FitError):
        fit.bandwidth_and_peaking(tones, lowpass(tones, 20e6))


def test_peaking_is_the_largest_gain_wherever_it_lies():
    tones = np.geomspace(0.1e6, 8e6, 13)
    early = lowpass(tones, 2e6)
    early[1] = 1.1
    late = lowpass(tones, 2e6)
    late[5] *= 1.2
    assert fit.bandwidth_and_peaking(tones, early)[1] == pytest.approx(20 * math.log10(1.1))
    assert fit.bandwidth_and_peaking(tones, late)[1] == pytest.approx(20 * math.log10(late[5]))
    assert fit.bandwidth_and_peaking(tones, late)[1] > 0.5


def test_integrated_rms_of_a_tone_in_and_out_of_band():
    k = np.arange(65536)
    inside = 1e-12 * np.sin(2 * np.pi * 1e6 * k / F_REF)
    outside = 1e-12 * np.sin(2 * np.pi * 2e3 * k / F_REF)
    assert fit.integrated_rms(inside, 10e3, 62.5e6) == pytest.approx(1e-12 / math.sqrt(2), rel=0.03)
    assert fit.integrated_rms(outside, 10e3, 62.5e6) < 0.1e-12
    with pytest.raises(fit.FitError):
        fit.integrated_rms(inside[:1000], 10e3, 62.5e6)
    garbled = inside.copy()
    garbled[100] = math.inf
    with pytest.raises(fit.FitError):
        fit.integrated_rms(garbled, 10e3, 62.5e6)


def test_peak_to_peak_reads_the_last_cycles():
    values = np.concatenate((np.full(100, 50.0), np.linspace(-1, 2, 4096)))
    assert fit.peak_to_peak(values, 4096) == pytest.approx(3.0)
    with pytest.raises(fit.FitError):
        fit.peak_to_peak(values[:10], 4096)


def test_bang_bang_gain_and_linear_bandwidth():
    assert fit.bang_bang_gain(0.3e-12) == pytest.approx(math.sqrt(2 / math.pi) / 0.3e-12)
    with pytest.raises(fit.FitError):
        fit.bang_bang_gain(0.0)
    # gain a cycle 0.1 gives 0.1 * 125 MHz / 2 pi
    k_bb = 0.1 * F_REF * 4e9 / (0.25 * 100e3)
    assert fit.linear_bandwidth(k_bb, 0.25, 100e3, 4e9) == pytest.approx(0.1 * F_REF / (2 * math.pi))


def test_decision_flip_clean_and_mixed():
    assert fit.decision_flip([1, 1, 1, 0, 0]) == (2, 3, 0)
    assert fit.decision_flip([1, 1, 0, 1, 0, 0, 0]) == (1, 4, 2)
    assert fit.decision_flip([1, 0, 1, 1, 0, 0]) == (0, 4, 3)
    with pytest.raises(fit.FitError):
        fit.decision_flip([0, 0, 1, 1])
    with pytest.raises(fit.FitError):
        fit.decision_flip([1, 1, 1, 1])
    with pytest.raises(fit.FitError):
        fit.decision_flip([1, 2, 0])


def test_read_lag_finds_the_shift():
    early = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1], dtype=bool)
    assert fit.read_lag(early, early) == 1
    late = np.concatenate(([early[0]], early[:-1]))
    assert fit.read_lag(late, early) == 2
    with pytest.raises(fit.FitError):
        fit.read_lag(~early, early)
    with pytest.raises(fit.FitError):
        fit.read_lag(early[:5], early[:5])
