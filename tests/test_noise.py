import math

import numpy as np
import pytest

from aitq import noise

PERIOD = 250e-12
CHARGE = 10e-15
Q_MAX = 1e-12
GOLDEN = 0.6180339887


def kicked_run(amplitude, dc=0.0, kicks=24, cycles_between=4.618, shift=0.0):
    """Reference edges of a clean clock and the edges of a copy kicked with a sine ISF of the given
    amplitude (normalised to q_max), each kick's shift kept from its time on."""
    reference = np.arange(200) * PERIOD + shift
    times = 3.3 * PERIOD + np.arange(kicks) * cycles_between * PERIOD
    index = np.searchsorted(reference, times, side="right") - 1
    phases = (times - reference[index]) / PERIOD
    steps = (dc + amplitude * np.sin(2 * np.pi * phases)) * CHARGE / Q_MAX
    lead = np.zeros(reference.size)
    for at, step in zip(times, steps):
        lead[reference > at] += step
    kicked = reference - lead * PERIOD / (2 * np.pi)
    return reference, kicked, times, phases, steps


def test_sine_isf_gives_its_rms_and_no_dc():
    reference, kicked, times, phases, steps = kicked_run(0.8)
    found = noise.kick_phases(reference, times)
    assert found == pytest.approx(phases, abs=1e-9)
    shifts = noise.phase_steps(reference, kicked, times)
    assert shifts == pytest.approx(steps, rel=1e-6, abs=1e-12)
    isf = noise.Isf(found, shifts, CHARGE)
    assert isf.rms * Q_MAX == pytest.approx(0.8 / math.sqrt(2), rel=0.01)
    assert abs(isf.dc * Q_MAX) < 1e-3
    assert isf(0.25)[0] * Q_MAX == pytest.approx(0.8, rel=0.01)


def test_isf_scales_with_the_charge_and_keeps_the_dc():
    reference, kicked, times, _, _ = kicked_run(0.4, dc=0.1)
    shifts = noise.phase_steps(reference, kicked, times)
    phases = noise.kick_phases(reference, times)
    single = noise.Isf(phases, shifts, CHARGE)
    double = noise.Isf(phases, shifts, 2 * CHARGE)
    assert single.dc * Q_MAX == pytest.approx(0.1, rel=0.01)
    assert double.rms == pytest.approx(single.rms / 2, rel=1e-9)


def test_earlier_edges_are_a_phase_lead():
    reference, kicked, times, _, _ = kicked_run(0.0, dc=0.5)
    shifts = noise.phase_steps(reference, kicked, times)
    assert np.all(shifts > 0)
    swapped = noise.phase_steps(kicked, reference, times)
    assert np.all(swapped < 0)


def test_runs_that_differ_before_the_first_kick_fail():
    reference, kicked, times, _, _ = kicked_run(0.5)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(reference, kicked + 2e-12, times)


def test_garbled_kick_inputs_fail():
    reference, kicked, times, _, _ = kicked_run(0.5)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(reference, np.delete(kicked, 50), times)
    garbled = kicked.copy()
    garbled[40] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(reference, garbled, times)
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(reference, times + 1e-6)
    with pytest.raises(noise.NoiseError):
        noise.Isf([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], CHARGE)
    with pytest.raises(noise.NoiseError):
        noise.Isf(np.linspace(0, 0.9, 12), np.zeros(11), CHARGE)


def test_white_noise_gives_the_textbook_phase_noise():
    # Gamma_rms 0.5, 1e-22 A^2/Hz, q_max 1 pC: L(1 MHz) = 0.25e-22 / (8 pi^2 1e-24 1e12) = -125.0 dBc/Hz
    phases = np.arange(32) / 32
    g = math.sqrt(2) * 0.5 * np.sin(2 * np.pi * phases) / Q_MAX
    level = noise.white_level(g, np.full(32, 1e-22))
    ssb = noise.single_sideband([1e6], level)[0]
    assert 10 * math.log10(ssb) == pytest.approx(-125.0, abs=0.05)


def test_cyclostationary_noise_counts_only_where_it_flows():
    phases = np.arange(32) / 32
    g = np.sin(2 * np.pi * phases)
    where_isf_peaks = np.where(np.abs(g) > 0.7, 2e-22, 0.0)
    where_isf_is_small = np.where(np.abs(g) < 0.7, 2e-22, 0.0)
    assert noise.white_level(g, where_isf_peaks) > 3 * noise.white_level(g, where_isf_is_small)


def test_baseband_noise_couples_through_the_mean():
    phases = np.arange(16) / 16
    constant = np.full(16, 3e11)
    density = np.full(16, 1e-20)
    assert noise.baseband_level(constant, density) == pytest.approx(noise.white_level(constant, density))
    sine = 3e11 * np.sin(2 * np.pi * phases)
    assert noise.baseband_level(sine, density) < 1e-20 * noise.white_level(sine, density)


def test_phase_noise_splits_white_and_baseband():
    phases = np.arange(16) / 16
    g = 5e11 * (0.1 + np.sin(2 * np.pi * phases))
    offsets = np.array([1e4, 1e5, 1e6, 4e9])
    white = 1e-21
    spectra = np.tile(white + 1e-15 / offsets, (16, 1))
    spectra[:, -1] = white
    ssb = noise.phase_noise(offsets, g, spectra)
    expected = (noise.white_level(g, np.full(16, white))
                + noise.baseband_level(g, np.full(16, 1e-15 / 1e5))) / 1e5 ** 2
    assert ssb[1] == pytest.approx(expected, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.phase_noise(offsets, g, spectra[:, :3])
    spectra[3, 2] = -1
    with pytest.raises(noise.NoiseError):
        noise.phase_noise(offsets, g, spectra)


def test_walk_and_flicker_fit_recovers_both():
    offsets = np.geomspace(1e4, 1e8, 15)
    ssb = noise.single_sideband(offsets, 2.0, 3e5)
    white, flicker = noise.fit_walk_flicker(offsets, ssb, 1e4, 6.25e7)
    assert white == pytest.approx(2.0, rel=1e-6)
    assert flicker == pytest.approx(3e5, rel=1e-6)


def test_integrated_jitter_of_a_pure_walk():
    # 2 A (1/f1 - 1/f2) / (2 pi f0)^2
    offsets = np.geomspace(1e3, 1e9, 61)
    ssb = noise.single_sideband(offsets, 4.0)
    sigma = noise.integrated_jitter(offsets, ssb, 4e9, 1e4, 6.25e7)
    expected = math.sqrt(2 * 4.0 * (1 / 1e4 - 1 / 6.25e7)) / (2 * math.pi * 4e9)
    assert sigma == pytest.approx(expected, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(offsets, ssb, 4e9, 1e2, 1e6)


def test_walk_per_cycle_matches_the_accumulated_jitter():
    # A walk of sigma a cycle gives L(f) = f0^2 sigma^2 f_ref / f^2 at offsets well below f_ref.
    walk = noise.walk_per_cycle(3.0, 4e9, 8e-9)
    assert (4e9 * walk) ** 2 * 125e6 == pytest.approx(3.0, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.walk_per_cycle(-1.0, 4e9, 8e-9)


def test_thermal_density():
    assert noise.thermal_density(1e3, 27) == pytest.approx(1.6576e-23, rel=1e-4)


def test_isf_mean_error_shrinks_with_a_cleaner_fit():
    reference, kicked, times, _, steps = kicked_run(0.4, dc=0.05)
    phases = noise.kick_phases(reference, times)
    exact = noise.Isf(phases, noise.phase_steps(reference, kicked, times), CHARGE)
    rng = np.random.default_rng(4)
    noisy = noise.Isf(phases, steps + rng.normal(0, 0.02, steps.size) * CHARGE / Q_MAX, CHARGE)
    assert exact.dc_error * Q_MAX < 1e-6
    assert 0.002 < noisy.dc_error * Q_MAX < 0.02
