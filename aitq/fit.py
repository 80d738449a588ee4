"""Model parameters from the block runs at one corner."""

import math

import numpy as np

from aitq import model, noise


class FitError(ValueError):
    pass


def band_table(probes, anchor_coarse, anchor_band_hz, kf_hz):
    """band_hz and kf_hz for all 32 bands.

    probes maps codes 0, 1, 3, 7, 15 and 31 to their frequency at fine code 0. Each coarse bit removes its own
    capacitance, so 1/f^2 is linear in the bits. The band measured on its own anchors the table, and the fine
    LSB follows f^3, since it is one fixed capacitance step in every band.
    """
    need = [0, 1, 3, 7, 15, 31]
    if sorted(probes) != need:
        raise FitError(f"probe codes must be {need}, not {sorted(probes)}")
    values = [probes[code] for code in need]
    if any(not math.isfinite(value) or value <= 0 for value in values) or np.any(np.diff(values) <= 0):
        raise FitError(f"probe frequencies must rise with the code: {values}")
    if not 0 <= anchor_coarse < 32 or anchor_band_hz <= 0 or kf_hz <= 0:
        raise FitError("the anchor band, its frequency and its fine LSB must be given")
    inverse = [1 / value ** 2 for value in values]
    weights = [inverse[k] - inverse[k + 1] for k in range(5)]
    fitted = [1 / math.sqrt(inverse[0] - sum(w for k, w in enumerate(weights) if code >> k & 1))
              for code in range(32)]
    scale = anchor_band_hz / fitted[anchor_coarse]
    bands = [value * scale for value in fitted]
    lsbs = [kf_hz * (value / anchor_band_hz) ** 3 for value in bands]
    return bands, lsbs, scale - 1


def model_ssb(offsets, walk_s, flicker_s, f0, f_ref=model.F_REF, poles=model.FLICKER_POLES_CYCLES):
    """L(f) of the model's DCO noise: a white walk of walk_s and a flicker part of flicker_s a REF cycle,
    each accumulated once a cycle as the plant does."""
    offsets = np.asarray(offsets, dtype=float)
    nu = offsets / f_ref
    rho = np.exp(-1 / np.asarray(poles, dtype=float))
    poles_sum = np.zeros_like(nu)
    for r in rho:
        poles_sum += (1 - r ** 2) / np.abs(1 - r * np.exp(-2j * np.pi * nu)) ** 2
    increment = walk_s ** 2 + flicker_s ** 2 * poles_sum / len(rho)
    accumulated = increment / (4 * np.sin(np.pi * nu) ** 2)
    return (2 * np.pi * f0) ** 2 * accumulated / f_ref


def flicker_per_cycle(flicker, f0, match_hz=300e3, f_ref=model.F_REF, poles=model.FLICKER_POLES_CYCLES):
    """flicker_s whose model L(f) equals flicker / f^3 at match_hz."""
    if flicker < 0 or f0 <= 0:
        raise FitError("flicker level and f0 must not be negative")
    unit = model_ssb([match_hz], 0.0, 1.0, f0, f_ref, poles)[0]
    return float(math.sqrt(flicker / match_hz ** 3 / unit))


def bang_bang_gain(sigma_s):
    """K_BB in 1/s for Gaussian jitter of sigma_s at the detector."""
    if not sigma_s > 0:
        raise FitError(f"detector jitter must be positive, not {sigma_s!r}")
    return math.sqrt(2 / math.pi) / sigma_s


def linear_bandwidth(k_bb, beta_lsb, kf_hz, f0, f_ref=model.F_REF):
    """The loop bandwidth that the linearised detector gives: gain a cycle times f_ref / 2 pi."""
    return k_bb * beta_lsb * kf_hz / (f_ref * f0) * f_ref / (2 * math.pi)


# figures from model runs

def tones(targets_hz, cycles, f_ref=model.F_REF):
    """Tone frequencies on whole bins of a window of cycles, nearest the targets, each bin once."""
    bins = sorted({max(1, round(target * cycles / f_ref)) for target in targets_hz})
    if len(bins) != len(targets_hz) or bins[-1] >= cycles // 2:
        raise FitError("tones fall on the same bin or above half the REF rate")
    return np.array(bins) * f_ref / cycles


def tone_modulation(frequencies_hz, amplitudes_s, count, start=0, f_ref=model.F_REF):
    """REF phase modulation, one entry a REF edge: a sum of sines, phases spread so the peaks do not line up."""
    amplitudes = np.broadcast_to(np.asarray(amplitudes_s, dtype=float), (len(frequencies_hz),))
    k = np.arange(start, start + count)
    total = np.zeros(count)
    for index, (frequency, amplitude) in enumerate(zip(frequencies_hz, amplitudes)):
        total += amplitude * np.sin(2 * np.pi * frequency * k / f_ref + np.pi * index ** 2 / len(frequencies_hz))
    return total


def transfer(ref_phase_s, out_phase_s, frequencies_hz, f_ref=model.F_REF):
    """|H| at each tone from the ratio of output to input on the tone's own bin of the window."""
    ref = np.asarray(ref_phase_s, dtype=float)
    out = np.asarray(out_phase_s, dtype=float)
    if ref.ndim != 1 or ref.shape != out.shape or ref.size < 64:
        raise FitError("input and output phases must be equal vectors of at least 64 cycles")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(out))):
        raise FitError("a phase is not finite: the divider was held or the run failed")
    cycles = ref.size
    spectrum_in = np.fft.rfft(ref - ref.mean())
    spectrum_out = np.fft.rfft(out - out.mean())
    gains = []
    for frequency in frequencies_hz:
        position = frequency * cycles / f_ref
        bin_ = round(position)
        if abs(position - bin_) > 1e-6 or not 0 < bin_ < cycles // 2:
            raise FitError(f"tone {frequency:g} Hz is not on a bin of {cycles} cycles")
        if abs(spectrum_in[bin_]) == 0:
            raise FitError(f"no input at {frequency:g} Hz")
        gains.append(abs(spectrum_out[bin_] / spectrum_in[bin_]))
    return np.array(gains)


def bandwidth_and_peaking(frequencies_hz, gains):
    """-3 dB frequency (log interpolation between the tones about the first crossing) and peaking in dB.

    A type-II loop passes dc with a gain of exactly 1, so the peaking is never taken below 0 dB.
    """
    frequencies = np.asarray(frequencies_hz, dtype=float)
    decibels = 20 * np.log10(np.asarray(gains, dtype=float))
    if frequencies.size != decibels.size or frequencies.size < 3 or np.any(np.diff(frequencies) <= 0):
        raise FitError("tones must rise and have one gain each")
    below = np.flatnonzero(decibels < -3.0)
    if below.size == 0 or below[0] == 0:
        raise FitError("the -3 dB point lies outside the tones")
    k = below[0]
    fraction = (decibels[k - 1] + 3.0) / (decibels[k - 1] - decibels[k])
    log_f = np.log(frequencies[k - 1]) + fraction * (np.log(frequencies[k]) - np.log(frequencies[k - 1]))
    return float(np.exp(log_f)), float(max(0.0, np.max(decibels[:k])))


def integrated_rms(phase_s, low_hz, high_hz, f_ref=model.F_REF, segment=32768):
    """Rms of a phase record (one sample a REF cycle) from its Welch spectrum between low_hz and high_hz."""
    from scipy import signal

    phase = np.asarray(phase_s, dtype=float)
    if phase.ndim != 1 or phase.size < segment or not np.all(np.isfinite(phase)):
        raise FitError(f"the phase record must be at least {segment} finite cycles")
    if not 0 < low_hz < high_hz <= f_ref / 2 or low_hz < 2 * f_ref / segment:
        raise FitError(f"band {low_hz:g} to {high_hz:g} Hz does not fit segments of {segment} cycles")
    frequency, density = signal.welch(phase, fs=f_ref, window="hann", nperseg=segment, detrend="linear")
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    step = frequency[1] - frequency[0]
    return float(np.sqrt(np.sum(density[inside]) * step))


def peak_to_peak(values, cycles):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < cycles or not np.all(np.isfinite(values[-cycles:])):
        raise FitError(f"fewer than {cycles} finite cycles to read")
    return float(np.ptp(values[-cycles:]))


# detector reads

def decision_flip(decisions):
    """Indices of the last read before and the first read after the flip of a sweep that runs from early
    (1) to late (0), and the count of reads between them. Where the decisions mix, the flip spans the
    mixed stretch, from before its first 0 to after its last 1."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size < 3 or not np.isin(decisions, (0, 1)).all():
        raise FitError("decisions must be a vector of at least three 0s and 1s")
    if decisions[0] != 1 or decisions[-1] != 0:
        raise FitError(f"decisions {decisions.astype(int).tolist()} do not go from 1 to 0")
    first_low = int(np.argmin(decisions))
    last_high = int(np.flatnonzero(decisions)[-1])
    before, after = min(first_low, last_high + 1) - 1, max(first_low, last_high + 1)
    return before, after, after - before - 1


def read_lag(reads, early):
    """REF edges from the sampling one to the first at which reads[k] shows early[k - lag + 1]."""
    reads, early = np.asarray(reads, dtype=bool), np.asarray(early, dtype=bool)
    if reads.shape != early.shape or reads.size < 6 or early.all() or not early.any():
        raise FitError("reads and the early pattern must be equal vectors of six or more, with both signs")
    for lag in (1, 2, 3):
        if np.array_equal(reads[lag - 1:], early[:early.size - lag + 1]):
            return lag
    raise FitError(f"reads {reads.astype(int).tolist()} follow no lag of {early.astype(int).tolist()}")
