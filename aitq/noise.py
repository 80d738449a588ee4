"""Impulse sensitivity and phase-noise estimate of the DCO from charge kicks and .noise."""

import math
import numbers

import numpy as np

from aitq import measure

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def _vector(name, values, size=None):
    return measure._vector(name, values, size, NoiseError)


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _edges(name, edges):
    edges = _vector(name, edges)
    if edges.size < 4:
        raise NoiseError(f"{name} has {edges.size} edges, too few")
    spacing = np.diff(edges)
    typical = np.median(spacing)
    if typical <= 0 or np.any(spacing < 0.5 * typical) or np.any(spacing > 1.5 * typical):
        raise NoiseError(f"{name} has a missing or extra edge")
    return edges


# ISF from kicks

def kick_phases(reference_edges, kick_times):
    """Phase of each kick within the cycle of the unkicked run, 0 at its rising crossing, in [0, 1)."""
    reference = _edges("reference edges", reference_edges)
    kicks = _vector("kick times", kick_times)
    if kicks[0] <= reference[0] or kicks[-1] >= reference[-1]:
        raise NoiseError("a kick lies outside the reference edges")
    index = np.searchsorted(reference, kicks, side="right") - 1
    return (kicks - reference[index]) / (reference[index + 1] - reference[index])


def phase_steps(reference_edges, kicked_edges, kick_times, read_cycles=2):
    """Phase shift in radians that each kick left, read over the last read_cycles edges before the next kick.

    A kicked run whose edges come earlier than the reference's has advanced in phase, so its shift is positive.
    The shift before the first kick must be zero, since both runs are the same circuit until then.
    """
    reference = _edges("reference edges", reference_edges)
    kicked = _edges("kicked edges", kicked_edges)
    kicks = _vector("kick times", kick_times)
    if isinstance(read_cycles, bool) or not isinstance(read_cycles, numbers.Integral) or read_cycles < 1:
        raise NoiseError(f"read_cycles must be a positive count, not {read_cycles!r}")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times do not increase")

    # pair each kicked edge with the nearest reference edge
    index = np.searchsorted(reference, kicked).clip(1, reference.size - 1)
    nearest = np.where(np.abs(reference[index] - kicked) < np.abs(reference[index - 1] - kicked), index, index - 1)
    if np.unique(nearest).size != nearest.size:
        raise NoiseError("two kicked edges pair with one reference edge: the kicks are too large")
    period = np.median(np.diff(reference))
    lead = -(kicked - reference[nearest]) * 2 * np.pi / period
    if np.max(np.abs(lead)) > np.pi / 2:
        raise NoiseError("the kicked run drifted more than a quarter cycle from the reference")

    bounds = np.concatenate((kicks, [reference[-1] + period]))
    readings = []
    for start, stop in zip(np.concatenate(([kicked[0] - period], kicks)), bounds):
        inside = np.flatnonzero((kicked > start) & (kicked < stop))
        if inside.size < read_cycles + 1:
            raise NoiseError(f"fewer than {read_cycles + 1} edges between {start:.4g} and {stop:.4g} s")
        readings.append(np.mean(lead[inside[-read_cycles:]]))
    readings = np.array(readings)
    if abs(readings[0]) > 1e-3:
        raise NoiseError(f"the runs differ by {readings[0]:.3g} rad before the first kick")
    return np.diff(readings)


class Isf:
    """A Fourier fit of the phase shift for each coulomb of a kick against its phase in the cycle."""

    def __init__(self, phases, shifts, charge, harmonics=3):
        phases = _vector("kick phases", phases)
        shifts = _vector("phase shifts", shifts, phases.size)
        charge = _positive("kick charge", charge)
        if isinstance(harmonics, bool) or not isinstance(harmonics, numbers.Integral) or harmonics < 1:
            raise NoiseError(f"harmonics must be a positive count, not {harmonics!r}")
        if np.any(phases < 0) or np.any(phases >= 1):
            raise NoiseError("kick phases must lie in [0, 1)")
        if phases.size < 2 * harmonics + 3:
            raise NoiseError(f"{phases.size} kicks are too few for {harmonics} harmonics")
        self.harmonics = harmonics
        basis = self._basis(phases)
        self.coefficients, *_ = np.linalg.lstsq(basis, shifts / charge, rcond=None)
        misfit = shifts / charge - basis @ self.coefficients
        self.residual = float(np.std(misfit))
        freedom = max(phases.size - basis.shape[1], 1)
        covariance = np.sum(misfit ** 2) / freedom * np.linalg.inv(basis.T @ basis)
        self.errors = np.sqrt(np.diag(covariance))
        self.phases, self.shifts, self.charge = phases, shifts, charge

    def _basis(self, phases):
        columns = [np.ones_like(phases)]
        for k in range(1, self.harmonics + 1):
            columns += [np.cos(2 * np.pi * k * phases), np.sin(2 * np.pi * k * phases)]
        return np.stack(columns, axis=1)

    def __call__(self, phases):
        return self._basis(np.atleast_1d(np.asarray(phases, dtype=float))) @ self.coefficients

    @property
    def dc(self):
        """Mean of the ISF in rad/C."""
        return float(self.coefficients[0])

    @property
    def dc_error(self):
        """Standard error of the fitted mean in rad/C."""
        return float(self.errors[0])

    @property
    def rms(self):
        """Rms of the ISF over the cycle in rad/C."""
        return float(np.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(self.coefficients[1:] ** 2)))


# phase noise

def white_level(isf_values, densities):
    """A in L(f) = A/f^2 from the ISF (rad/C) and the noise current density (A^2/Hz, single-sided) at the
    same phases, spread evenly over the cycle. Cyclostationary noise enters through its density at each phase."""
    g = _vector("ISF values", isf_values)
    density = _vector("noise densities", densities, g.size)
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    return float(np.mean(g ** 2 * density) / (8 * np.pi ** 2))


def baseband_level(isf_values, densities):
    """C in L(f) = C/f^2 from noise near dc, which moves slowly against the cycle and so couples through the
    mean of the ISF weighted by its own modulation. densities (A^2/Hz) at one offset, at the same phases.
    Taking the phases as one source adds them coherently, an upper estimate."""
    g = _vector("ISF values", isf_values)
    density = _vector("noise densities", densities, g.size)
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    return float(np.mean(g * np.sqrt(density)) ** 2 / (8 * np.pi ** 2))


def phase_noise(offsets, isf_values, spectra, white_index=-1):
    """L(f) at the offsets from .noise spectra at phases across the cycle (one row a phase, one column an
    offset). The column at white_index (taken at f0) gives the white level; what lies above it at each offset
    is baseband noise, flicker included."""
    offsets = _vector("offsets", offsets)
    g = _vector("ISF values", isf_values)
    spectra = np.asarray(spectra, dtype=float)
    if spectra.shape != (g.size, offsets.size) or not np.all(np.isfinite(spectra)) or np.any(spectra < 0):
        raise NoiseError(f"spectra must be {g.size} phases by {offsets.size} offsets of densities")
    white = spectra[:, white_index]
    level = white_level(g, white)
    baseband = [baseband_level(g, np.clip(spectra[:, k] - white, 0, None)) for k in range(offsets.size)]
    return (level + np.array(baseband)) / offsets ** 2


def fit_walk_flicker(offsets, ssb, low, high):
    """A and B of L(f) = A/f^2 + B/f^3, fitted in log over the offsets inside low to high."""
    offsets = _vector("offsets", offsets)
    ssb = _vector("L(f)", ssb, offsets.size)
    inside = (offsets >= low) & (offsets <= high)
    if np.count_nonzero(inside) < 3 or np.any(ssb[inside] <= 0):
        raise NoiseError("fewer than three positive points of L(f) in the band")
    f, target = offsets[inside], ssb[inside]
    basis = np.stack([1 / f ** 2, 1 / f ** 3], axis=1) / target[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(f.size), rcond=None)
    if white < 0 or flicker < 0:
        white, flicker = max(white, 0.0), max(flicker, 0.0)
        if white == 0:
            flicker = float(np.exp(np.mean(np.log(target * f ** 3))))
        else:
            white = float(np.exp(np.mean(np.log(target * f ** 2))))
    return float(white), float(flicker)


def single_sideband(offsets, white, flicker=0.0):
    """L(f) as a ratio (not dB) at the offsets."""
    offsets = _vector("offsets", offsets)
    if np.any(offsets <= 0):
        raise NoiseError("offsets must be positive")
    if white < 0 or flicker < 0:
        raise NoiseError("phase-noise levels must not be negative")
    return white / offsets ** 2 + flicker / offsets ** 3


def integrated_jitter(offsets, ssb, f0, low, high):
    """Rms jitter in seconds, 2 * integral of L(f) over low to high, through log-log interpolation."""
    offsets = _vector("offsets", offsets)
    ssb = _vector("L(f)", ssb, offsets.size)
    f0 = _positive("f0", f0)
    if np.any(np.diff(offsets) <= 0) or np.any(ssb <= 0):
        raise NoiseError("offsets must increase and L(f) must be positive")
    if not offsets[0] <= low < high <= offsets[-1]:
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the offsets given")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(ssb)))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(np.sqrt(2 * area) / (2 * np.pi * f0))


def walk_per_cycle(white, f0, period):
    """Rms random walk of the clock's phase in seconds over one period, from L(f) = white/f^2."""
    return float(np.sqrt(_positive("white level", white) * _positive("period", period)) / _positive("f0", f0))


def thermal_density(resistance, temperature_c):
    """4kT/R in A^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / _positive("resistance", resistance)
