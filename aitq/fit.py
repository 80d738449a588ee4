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
