"""Phase-domain model of the AITQ loop, one REF cycle at a time."""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

F_REF = 125e6
N_DIV = 32
FINE_CODES = 512
COARSE_CODES = 32
TAIL_CODES = 16

# REF cycles from the sampling edge to the edge at which the logic reads e, and from there to the edge
# that changes the fine code
DETECTOR_LAG = 1
REGISTER_CYCLES = 1

# The logic's clock-to-output on the path that carries each new fine code: the worst arrival at the fine
# ports from the delta-sigma's code registers, clock tree from the clk pin included, on the routed logic at
# typical, slow and fast Liberty for tt, ss and ff (flow bench, code_path_*_ns, on the RTL at d30c4d1). The
# flow bench's code_path_gap_ps holds the routed logic to these.
CODE_PATH_S = {"tt": 1.108e-9, "ss": 1.732e-9, "ff": 0.746e-9}

# Flicker FM poles, one a decade, each with equal variance so that the sum falls as 1/f between them
FLICKER_POLES_CYCLES = (3.0, 30.0, 300.0, 3000.0, 30000.0)


@dataclass
class Params:
    corner: str
    band_hz: list[float]
    kf_hz: list[float]
    latency_s: float
    decision_s: float
    meta_s: float
    detector_noise_s: float
    walk_s: float
    flicker_s: float
    ref_jitter_s: float = 0.0
    register_cycles: int = REGISTER_CYCLES
    swing_v: list[float] = field(default_factory=lambda: [0.0] * TAIL_CODES)
    trim_threshold_v: float = 0.33
    qlag_lagging: int = 1
    source: str = ""

    def __post_init__(self):
        if len(self.band_hz) != COARSE_CODES or len(self.kf_hz) != COARSE_CODES:
            raise ValueError(f"{self.corner}: band_hz and kf_hz need {COARSE_CODES} entries each")
        if len(self.swing_v) != TAIL_CODES:
            raise ValueError(f"{self.corner}: swing_v needs {TAIL_CODES} entries")
        if min(self.kf_hz) <= 0:
            raise ValueError(f"{self.corner}: every fine LSB must be positive")
        if self.latency_s < 0 or self.meta_s < 0 or self.detector_noise_s < 0:
            raise ValueError(f"{self.corner}: latency and detector widths must not be negative")
        if isinstance(self.register_cycles, bool) or int(self.register_cycles) != self.register_cycles \
                or self.register_cycles < 0:
            raise ValueError(f"{self.corner}: register_cycles must be a whole count of REF cycles")
        if self.qlag_lagging not in (0, 1) or isinstance(self.qlag_lagging, bool):
            raise ValueError(f"{self.corner}: qlag_lagging is the level the detector reads, 0 or 1")
        if self.latency_s < self.register_cycles / F_REF:
            raise ValueError(f"{self.corner}: a latency of {self.latency_s * 1e9:.2f} ns is shorter than the "
                             f"logic's {self.register_cycles} register cycles")

    def frequency(self, coarse, fine) -> float:
        """f = f_band(c) + K_F(c) * fine."""
        coarse = _code(coarse, COARSE_CODES, "coarse")
        fine = _code(fine, FINE_CODES, "fine")
        return self.band_hz[coarse] + self.kf_hz[coarse] * fine

    def tuning(self, f_hz):
        """The band that puts f_hz nearest mid fine code, and the fine code there (not rounded)."""
        best = None
        for coarse in range(COARSE_CODES):
            fine = (f_hz - self.band_hz[coarse]) / self.kf_hz[coarse]
            if best is None or abs(fine - 255.5) < abs(best[1] - 255.5):
                best = (coarse, fine)
        return best

    def swing(self, tail) -> float:
        return self.swing_v[_code(tail, TAIL_CODES, "tail")]

    def noiseless(self) -> "Params":
        return dataclasses.replace(self, detector_noise_s=0.0, walk_s=0.0, flicker_s=0.0, ref_jitter_s=0.0)


def _code(value, count, name):
    if isinstance(value, bool) or int(value) != value or not 0 <= value < count:
        raise ValueError(f"{name} code {value!r} is outside 0 to {count - 1}")
    return int(value)


def bank_table(f_low, f_high, lsb_top):
    """Band frequencies and fine LSBs of an LC tank whose coarse and fine banks remove capacitance.

    f(c, n) = f_high * sqrt(C_min / C), C = C_min + (31 - c) * dC_coarse + (511 - n) * dC_fine, with f_low at
    (0, 0), f_high at (31, 511) and lsb_top the fine step at (31, 511), where df/dC = -f / (2 C).
    """
    fine_ratio = 2.0 * lsb_top / f_high
    coarse_ratio = ((f_high / f_low) ** 2 - 1.0 - (FINE_CODES - 1) * fine_ratio) / (COARSE_CODES - 1)
    if coarse_ratio <= 0:
        raise ValueError("the fine span alone covers the whole tuning range")

    def frequency(coarse, fine):
        ratio = 1.0 + (COARSE_CODES - 1 - coarse) * coarse_ratio + (FINE_CODES - 1 - fine) * fine_ratio
        return f_high / math.sqrt(ratio)

    band = [frequency(c, 0) for c in range(COARSE_CODES)]
    lsb = [(frequency(c, FINE_CODES - 1) - frequency(c, 0)) / (FINE_CODES - 1) for c in range(COARSE_CODES)]
    return band, lsb


def tail_swing(volts_per_amp, limit_v=0.45, low_a=35e-6, high_a=150e-6):
    """Swing against tail code: linear in the DAC current up to the top-biased tank's limit."""
    step = (high_a - low_a) / (TAIL_CODES - 1)
    return [min(volts_per_amp * (low_a + code * step), limit_v) for code in range(TAIL_CODES)]


# Band edges and the largest fine step are the dco bench's transistor figures from the last signoff run.
# The decision points come from the design review (item R9), the DCO walk and the detector noise from its case
# R12. The latency is the model bench's own at the corner: the detector's lag of one REF cycle, the logic's
# register cycle, the logic's code path and the kit buffers from the logic's pins into the fine bank
# (driver_s, the model bench's output run less the code path, the co-simulation's 10 ps included). The meta
# window, flicker and swing are estimates until the model bench fits them at the corner.
_CORNERS = {
    "tt": dict(edges=(3.635e9, 4.414e9, 147e3), decision_s=19.2e-12, swing=3.9e3, driver_s=0.110e-9),
    "ss": dict(edges=(3.496e9, 4.291e9, 122e3), decision_s=26.5e-12, swing=2.64e3, driver_s=0.144e-9),
    "ff": dict(edges=(3.764e9, 4.541e9, 158e3), decision_s=15.5e-12, swing=6.6e3, driver_s=0.087e-9),
}


def parameters(corner: str) -> Params:
    if corner not in _CORNERS:
        raise ValueError(f"no parameter set for corner {corner!r}")
    typed = _CORNERS[corner]
    band, lsb = bank_table(*typed["edges"])
    return Params(
        corner=corner,
        band_hz=band,
        kf_hz=lsb,
        latency_s=(DETECTOR_LAG + REGISTER_CYCLES) / F_REF + CODE_PATH_S[corner] + typed["driver_s"],
        register_cycles=REGISTER_CYCLES,
        decision_s=typed["decision_s"],
        meta_s=0.2e-12,
        detector_noise_s=0.2e-12,
        walk_s=0.071e-12,
        flicker_s=0.02e-12,
        swing_v=tail_swing(typed["swing"]),
        trim_threshold_v=0.33,
        source=f"typed in: band_low, band_high and fine_step at {corner} from the dco bench of the last signoff "
               f"run (transistors), the decision point from design review item R9, walk and detector noise from "
               f"review case R12, the latency from the model bench with the logic's code path from the flow "
               f"bench; meta window, flicker and swing are estimates, and qlag is taken as high with Q lagging",
    )


@dataclass
class Sample:
    early: int
    ph: int
    ahi_i: int
    ahi_q: int
    qlag: int
    error_s: float
    div_phase_s: float = math.nan
    ref_phase_s: float = 0.0


def johnson_bits(state: int) -> int:
    """The divide-by-16's flops in state 0 to 15: 0x00, 0x01, 0x03 .. 0xff, 0xfe .. 0x80."""
    state %= 16
    if state <= 8:
        return (1 << state) - 1
    return (0xFF << (state - 8)) & 0xFF


def johnson_state(bits: int) -> int:
    ones = bin(bits & 0xFF).count("1")
    if bits & 1 or ones == 0:
        return ones
    return 16 - ones


class Plant:
    """The DCO, dividers and detector, advanced from one REF edge to the next.

    The DCO phase psi is counted in DCO cycles. The 2 GHz clock rises at even psi and the Johnson counter enters
    state 1 (DIV, ph0, rises) at psi = div_origin + 32 m. The detector samples DIV decision_s after REF.
    """

    def __init__(self, params, seed, f_ref=F_REF, start_error_s=0.0):
        self.params = params
        self.f_ref = float(f_ref)
        self.period = 1.0 / self.f_ref
        self.start_error_s = float(start_error_s)
        self.rng = np.random.default_rng(seed)

        self.edge = 0
        self.time = 0.0
        self.psi = None
        self.div_origin = 0.0
        self.div_held = False
        self.coarse = None
        self.fine = None
        self.pending = []

        rho = np.exp(-1.0 / np.array(FLICKER_POLES_CYCLES))
        self.flicker_rho = rho.tolist()
        self.flicker_gain = np.sqrt(1.0 - rho ** 2).tolist()
        self.flicker_state = self.rng.standard_normal(len(FLICKER_POLES_CYCLES)).tolist()
        self.block = 0
        self.noise = None
        self.f = None
        self.checked = None

    # noise drawn in blocks to keep one cycle cheap
    def _draw(self):
        if self.noise is None or self.block >= len(self.noise):
            self.noise = self.rng.standard_normal((4096, 4 + len(FLICKER_POLES_CYCLES))).tolist()
            self.coins = self.rng.random(4096).tolist()
            self.block = 0
        row = self.noise[self.block]
        coin = self.coins[self.block]
        self.block += 1
        return row, coin

    def frequency(self):
        return self.params.frequency(self.coarse, self.fine)

    def _set_codes(self, coarse, fine):
        if (coarse, fine) != (self.coarse, self.fine) or self.f is None:
            self.coarse, self.fine = coarse, fine
            self.f = self.frequency()

    def _advance(self, until):
        """Integrate psi = psi + f dt up to `until`, applying code changes on the way."""
        while self.pending and self.pending[0][0] <= until:
            at, coarse, fine, held = self.pending.pop(0)
            self.psi += self.f * (at - self.time)
            self.time = at
            self._set_codes(coarse, fine)
            self._hold_divider(held)
        self.psi += self.f * (until - self.time)
        self.time = until

    def _hold_divider(self, held):
        # The counter sits in state 0 while held and enters state 1 on the first 2 GHz edge after release.
        if held:
            self.div_held = True
        elif self.div_held:
            self.div_held = False
            self.div_origin = 2.0 * math.ceil(self.psi / 2.0)

    def cycle(self, coarse, fine, fine_at_s=None, *, tail=None, div_rst=False) -> Sample:
        """Advance to the next REF edge and return the detector's sample there.

        The codes (and div_rst) are what the logic drives after the REF edge at the start of this cycle. They
        reach the tank fine_at_s after that edge. None gives latency_s less the logic's register cycles,
        which the RTL or the bit-true filter spends itself, since it takes each sample on the edge that
        made it.
        """
        params = self.params
        if (coarse, fine) != self.checked:
            _code(coarse, COARSE_CODES, "coarse")
            _code(fine, FINE_CODES, "fine")
            self.checked = (coarse, fine)
        if fine_at_s is None:
            fine_at_s = params.latency_s - params.register_cycles / F_REF
        if fine_at_s < 0:
            raise ValueError(f"code change {fine_at_s} s before the REF edge that drives it")
        noise, coin = self._draw()

        if self.psi is None:
            # Start so that DIV lands start_error_s + decision_s after the first REF edge returned, at these codes.
            self._set_codes(int(coarse), int(fine))
            self.div_held = bool(div_rst)
            self.psi = N_DIV - self.f * (self.period + self.start_error_s + params.decision_s)
        else:
            # the list stays in time order, ties in the order they came
            pending = self.pending
            pending.append((self.time + fine_at_s, int(coarse), int(fine), bool(div_rst)))
            if len(pending) > 1 and pending[-2][0] > pending[-1][0]:
                pending.sort(key=lambda change: change[0])

        # REF edge k: ideal time, modulation and white jitter
        self.edge += 1
        ref_phase = params.ref_jitter_s * noise[0] + self._modulation(self.edge)
        ref_time = self.edge * self.period + ref_phase

        # DCO phase noise, white FM walk plus flicker, lumped once a cycle
        self.flicker_state = [rho * state + gain * value for rho, state, gain, value
                              in zip(self.flicker_rho, self.flicker_state, self.flicker_gain, noise[4:])]
        total = 0.0
        for state in self.flicker_state:
            total += state
        wander = params.walk_s * noise[1] + params.flicker_s * total / math.sqrt(len(FLICKER_POLES_CYCLES))

        self._advance(ref_time)
        f = self.f
        self.psi += f * wander

        # divider state at the REF edge
        if self.div_held:
            state = 0
            error = math.nan
            div_phase = math.nan
        else:
            relative = self.psi - self.div_origin
            state = (1 + math.floor(relative / 2.0)) % 16
            lead = (relative + N_DIV / 2) % N_DIV - N_DIV / 2
            div_phase = ref_phase - lead / f
            error = div_phase - ref_phase - params.decision_s


        # keep psi small, on the 2 GHz grid
        self.psi -= N_DIV * math.floor((self.psi - self.div_origin) / N_DIV)

        # detector: DIV sampled decision_s after REF, with added noise and a metastable window
        if self.div_held:
            early = 0
        else:
            seen = error + params.detector_noise_s * noise[2]
            if abs(seen) < params.meta_s / 2:
                early = int(coin < 0.5)
            else:
                early = int(seen < 0)

        # amplitude comparators
        ahi = 0
        if tail is not None:
            ahi = int(params.swing(tail) > params.trim_threshold_v)

        # The tanks run with Q lagging, so the sequence detector gives what it reads there.
        return Sample(early=early, ph=johnson_bits(state), ahi_i=ahi, ahi_q=ahi, qlag=params.qlag_lagging,
                      error_s=error, div_phase_s=div_phase, ref_phase_s=ref_phase)

    def _modulation(self, edge):
        return 0.0

    def modulate(self, ref_phase_s):
        """REF phase modulation in seconds, one entry a REF edge from the first one returned.

        A callable is taken as the modulation against the edge number, counted from 1.
        """
        if callable(ref_phase_s):
            self._modulation = lambda edge: float(ref_phase_s(edge))
            return
        table = np.asarray(ref_phase_s, dtype=float)

        def modulation(edge):
            return float(table[edge - 1]) if edge - 1 < len(table) else 0.0

        self._modulation = modulation


@dataclass
class Trace:
    error_s: np.ndarray
    early: np.ndarray
    fine: np.ndarray
    coarse: np.ndarray
    beta_lsb: np.ndarray
    gear: np.ndarray
    div_phase_s: np.ndarray
    ref_phase_s: np.ndarray


def _run(filt, plant, coarse, fine, cycles):
    columns = {name: np.empty(cycles) for name in Trace.__dataclass_fields__}
    for k in range(cycles):
        sample = plant.cycle(coarse, fine)
        fine = filt.step(sample.early)
        columns["error_s"][k] = sample.error_s
        columns["early"][k] = sample.early
        columns["fine"][k] = fine
        columns["coarse"][k] = coarse
        columns["beta_lsb"][k] = filt.beta / 2.0 ** 14
        columns["gear"][k] = filt.gear
        columns["div_phase_s"][k] = sample.div_phase_s
        columns["ref_phase_s"][k] = sample.ref_phase_s
    return Trace(**columns)


def run_tracking(params, cycles, seed, *, beta_lsb=None, calibrate=True, lag=None, ref_phase_s=None,
                 start_error_s=0.0, f_ref=F_REF) -> Trace:
    """Tracking gear from the band and fine code nearest N * f_ref, closed around the bit-true filter."""
    from aitq.logic_model import LoopFilter

    coarse, fine = params.tuning(N_DIV * f_ref)
    fine = min(max(round(fine), 0), FINE_CODES - 1)
    options = dict(fine=fine, gear=7, calibrate=calibrate)
    if beta_lsb is not None:
        options["beta_track"] = round(beta_lsb * 2 ** 14)
    if lag is not None:
        options["lag"] = lag
    filt = LoopFilter(**options)

    plant = Plant(params, seed, f_ref=f_ref, start_error_s=start_error_s)
    if ref_phase_s is not None:
        plant.modulate(ref_phase_s)
    return _run(filt, plant, coarse, fine, cycles)


def run_pair(params, coarse, fine, start_error_s, gear, cycles, seed=1) -> Trace:
    """One fixed gear from preset codes and a starting phase error, noiseless like the transistor run."""
    from aitq.logic_model import LoopFilter

    # the longest dwells hold the start gear for the whole run
    filt = LoopFilter(fine=fine, gear=gear, calibrate=False, acq_dwell=0xFFFF, gear_dwell=0xFFFF)
    plant = Plant(params.noiseless(), seed, start_error_s=start_error_s)
    return _run(filt, plant, coarse, fine, cycles)
