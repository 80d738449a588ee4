#!/usr/bin/env python3
"""Loop bench: block measurements at the corner, the speed of the transistor deck, and the closed loop."""

import re
import sys
import time

import numpy as np

from aitq import measure, sim

REF_PERIOD_NS = 8.0
REF_EDGE_PS = 50
# The DCO's swing and frequency settle for some 50 ns after the start, whatever the kick, and the
# slow node is not found yet. REF, and so the divider and the loop, start after that.
FIRST_EDGE_NS = 60.0
# frequency is read over the last part of a run
FREQUENCY_WINDOW_NS = 16.0
RESET_NS = 0.3
TANK_KICK_V = 0.5
F_TARGET = 4.000e9
STEPS_PER_CYCLE = 50
PHASE_ERROR_PS = 25.0
CHECK_ERROR_PS = 5.0

# run registers: a mid gear for the phase step, then the gears down to tracking
START_GEAR = 3
GEAR_DWELL = 112
LOCK_WINDOW = 32
LOCK_THRESHOLD = 16
TAIL_CODE = 9

# lengths, in REF cycles
OPEN_CYCLES = 3
SETTLE_CYCLES = 720
CHECK_CYCLES = 10
SLICE_NS = 20.0
# the coarse search needs the band to a few MHz only
SEARCH_NS = 12.0

# The full transistor run needs the integrator to settle after the phase step, a few times
# beta/alpha = 256 cycles of tracking gear. Past this many minutes the two runs stand in.
FULL_RUN_LIMIT_MIN = 30

LOGIC_OUT = ["g2", "g1", "g0", "fail", "sat", "track", "lol", "lock", "divrst", "bias",
             "t3", "t2", "t1", "t0", "f8", "f7", "f6", "f5", "f4", "f3", "f2", "f1", "f0",
             "c4", "c3", "c2", "c1", "c0"]


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_value(levels, vdd):
    """A code from its bit voltages, most significant first."""
    return sum((1 << (len(levels) - 1 - k)) for k, level in enumerate(levels) if level > vdd / 2)


def ref_source(edges_ns, vdd):
    """REF as a PWL with 50 ps edges, high for half a period after each rising edge."""
    rise = REF_EDGE_PS * 1e-3
    points = [(0.0, 0.0)]
    for edge in edges_ns:
        for time_ns, level in ((edge, 0.0), (edge + rise, vdd), (edge + REF_PERIOD_NS / 2, vdd),
                               (edge + REF_PERIOD_NS / 2 + rise, 0.0)):
            points.append((time_ns, level))
    text = " ".join(f"{t:.6f}n {v:g}" for t, v in points)
    return f"vrefsrc refsrc 0 pwl({text})\nrref refsrc refin 50"


def logic_lines(folder, coarse, fine, gear, extra=""):
    """The loop logic in d_cosim, its input bridges and the bridges back to CMOS levels."""
    vvp = sim.ROOT / "build" / "rtl" / "aitq_cosim.vvp"
    if not vvp.exists():
        raise sim.SimError(f"{vvp} is missing: run make rtl first")
    link = folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    args = [f"+coarse={coarse}", f"+fine={fine}", f"+tail={TAIL_CODE}", f"+gear={gear}",
            f"+geardwell={GEAR_DWELL}", f"+biaswait=1", f"+window={LOCK_WINDOW}",
            f"+threshold={LOCK_THRESHOLD}"] + extra.split()
    quoted = " ".join(f'"{arg}"' for arg in ["./cosim.vvp"] + args)
    digital_out = " ".join("d" + name for name in LOGIC_OUT)
    level_out = " ".join("l" + name for name in LOGIC_OUT)
    return f"""
vrst rstn 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n {{vdd}})
vlow low 0 0
ain [ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 ahi_q ahi_i qlag e rstn refb]
+ [dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0 dahi_q dahi_i dqlag de drstn drefb] tobits
.model tobits adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
alogic [dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0 dahi_q dahi_i dqlag de drstn drefb]
+ [{digital_out}] logic
.model logic d_cosim simulation="ivlng" delay=10p sim_args=[{quoted}]
aout [{digital_out}] [{level_out}] tolevels
.model tolevels dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=30p t_fall=30p)
"""


class Bench:
    def __init__(self):
        self.corner = sim.Corner()
        self.vdd = self.corner.vdd
        self.tstep_ps = 1e12 / (STEPS_PER_CYCLE * F_TARGET)

    # decks

    def pll_lines(self, edges_ns):
        return f"""
.include "{sim.ROOT / 'spice' / 'qdco.spice'}"
.include "{sim.ROOT / 'spice' / 'pll.spice'}"
vdd vdd 0 {{vdd}}
{ref_source(edges_ns, self.vdd)}
xpll refin refb e qlag ahi_i ahi_q ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ lc4 lc3 lc2 lc1 lc0 lf8 lf7 lf6 lf5 lf4 lf3 lf2 lf1 lf0 lt3 lt2 lt1 lt0 lbias ldivrst
+ clk_i clk_q clk_ib clk_qb vdd 0 pll
"""

    def code_sources(self, coarse, fine, release_ns=None):
        """The logic's outputs as fixed levels, for runs without the logic. The divider is held, or
        released at release_ns."""
        lines = []
        for prefix, value, width in (("lc", coarse, 5), ("lf", fine, 9), ("lt", TAIL_CODE, 4)):
            for k, bit in enumerate(bits(value, width)):
                lines.append(f"v{prefix}{k} {prefix}{k} 0 {self.vdd * bit:g}")
        lines.append(f"vbias lbias 0 {self.vdd:g}")
        if release_ns is None:
            lines.append(f"vdivrst ldivrst 0 {self.vdd:g}")
        else:
            lines.append(f"vdivrst ldivrst 0 pwl(0 {self.vdd:g} {release_ns}n {self.vdd:g} {release_ns + 0.05}n 0)")
        return "\n".join(lines)

    def operating_point(self, coarse, fine):
        """Node voltages of the whole deck with the bias on, the codes set and the divider held, as .ic
        lines. Runs with the logic start from these with uic, because the operating point with the
        logic's bridges in the loop does not converge."""
        name = f"op_{coarse}_{fine}"
        body = self.pll_lines([]) + self.code_sources(coarse, fine) + "\n.control\nop\nprint all\n.endc\n"
        log = self.corner.run(name, self.corner.deck(f"aitq loop {name}", body, stdcells=True))
        nodes = {}
        for label, value in re.findall(r"(?m)^([\w.]+) = ([-+0-9.eE]+)$", log):
            driven = label in ("vdd", "refsrc", "refin") or (label[0] == "l" and "." not in label)
            if not driven:
                nodes[label] = float(value)
        if len(nodes) < 100:
            raise sim.SimError(f"{name}: only {len(nodes)} node voltages in the operating point")
        return [f".ic v({label})={value:.6g}" for label, value in nodes.items()]

    def tank_kick(self):
        """Tanks start in the Q-lagging sequence."""
        return (f".ic v(xpll.i_p)={self.vdd + TANK_KICK_V:.4g} v(xpll.i_n)={self.vdd - TANK_KICK_V:.4g} "
                f"v(xpll.q_p)={self.vdd:g} v(xpll.q_n)={self.vdd:g}")

    def transistor_deck(self, name, edges_ns, coarse, fine, gear, stop_ns, save, logic=True):
        """The whole transistor deck with REF through 50 ohm, started from the operating point with a
        kick on the tanks."""
        folder = self.corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        start = self.operating_point(coarse, fine) + [self.tank_kick()]
        driver = (logic_lines(folder, coarse, fine, gear, "+hold=1") if logic
                  else self.code_sources(coarse, fine, release_ns=FIRST_EDGE_NS))
        body = "\n".join([self.pll_lines(edges_ns), driver, *start, ".control",
                          f"tran {self.tstep_ps:.4g}p {stop_ns:.4f}n 0 {self.tstep_ps:.4g}p uic",
                          f"wrdata {name}.txt {' '.join(save)}", ".endc"])
        return name, self.corner.deck(f"aitq loop {name}", body, stdcells=True)

    def behavioural_deck(self, name, edges_ns, fit, coarse, fine, gear, stop_ns, save, extra=""):
        """The settling run: oscillator and dividers behavioural, fitted at this corner; detector on transistors."""
        folder = self.corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        body = f"""
.include "{sim.ROOT / 'spice' / 'behavioural' / 'dco_behav.spice'}"
vdd vdd 0 {{vdd}}
{ref_source(edges_ns, self.vdd)}
xrefbuf refb refin vdd 0 sg13g2_buf_2
* The behavioural oscillator reads the logic's levels directly. The kit buffers' 50 ps is nothing against
* the REF cycle, and leaving them out halves the run.
xdco i_p i_n q_p q_n ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 lc4 lc3 lc2 lc1 lc0 lf8 lf7 lf6 lf5 lf4 lf3 lf2 lf1 lf0 vdd 0
+ dco_behav fnom={F_TARGET} fbase={fit['fbase']:.9e} kc={fit['kc']:.6e} kf={fit['kf']:.6e} tdiv={fit['tdiv']:.6e}
xbbpd refb ph0 e vdd 0 bbpd
xw_ph0 ph0 0 cparasitic c=15f
vq qlag 0 0
vai ahi_i 0 0
vaq ahi_q 0 0
{logic_lines(folder, coarse, fine, gear, extra)}
.control
tran {2 * self.tstep_ps:.4g}p {stop_ns:.4f}n
wrdata {name}.txt {' '.join(save)}
rusage totcputime
.endc
"""
        return name, self.corner.deck(f"aitq loop {name}", body, stdcells=True)

    def run(self, name, deck, columns):
        started = time.monotonic()
        log = self.corner.run(name, deck)
        seconds = time.monotonic() - started
        t, signals = sim.read_wrdata(self.corner.folder / name / f"{name}.txt", columns)
        return t, signals, log, seconds

    # measurements

    def open_loop(self, coarse, fine, name, behavioural=None, logic=True, stop_ns=None):
        """REF gives one edge, so the logic releases the divider and holds the preset codes. Without the
        logic the codes are fixed levels and the divider is released at the same time."""
        stop_ns = stop_ns or FIRST_EDGE_NS + OPEN_CYCLES * REF_PERIOD_NS
        if behavioural is None:
            save = ["v(refb)", "v(ph0)", "v(xpll.i_p)"]
            name, deck = self.transistor_deck(name, [FIRST_EDGE_NS], coarse, fine, START_GEAR, stop_ns, save, logic)
        else:
            save = ["v(refb)", "v(ph0)", "v(i_p)"]
            name, deck = self.behavioural_deck(name, [FIRST_EDGE_NS], behavioural, coarse, fine, START_GEAR,
                                               stop_ns, save)
        t, (refb, div, tank), log, seconds = self.run(name, deck, len(save))
        settled = t > (stop_ns - min(FREQUENCY_WINDOW_NS, stop_ns / 2)) * 1e-9
        hertz = measure.frequency(t[settled], tank[settled], self.vdd, skip=2)
        if stop_ns < FIRST_EDGE_NS:
            return {"hertz": hertz}

        # the first REF edge passes the buffer; its delay sets where REF lands at the detector
        ref_at = measure.crossings(t, refb, self.vdd / 2, "rise")
        if len(ref_at) != 1:
            raise sim.SimError(f"{name}: {len(ref_at)} REF edges at the detector, not 1")
        div_at = measure.crossings(t, div, self.vdd / 2, "rise")
        return {"ref_delay": ref_at[0] - FIRST_EDGE_NS * 1e-9, "div": div_at, "hertz": hertz,
                "seconds": seconds, "stop_ns": stop_ns, "points": len(t)}

    def aperture(self):
        """The REF-to-DIV offset at which the detector's decision flips: a wide sweep, then a fine one."""
        _, source_ps = self.decision_sweep("aperture_wide", np.linspace(-150, 250, 33))
        flip, _ = self.decision_sweep("aperture_fine", source_ps + np.linspace(-10, 10, 21))
        return flip

    def decision_sweep(self, name, sweep_ps):
        """Detector decisions with DIV stepped past REF, one offset a REF cycle. Returns the flip point
        as measured at the detector's pins and as the sources' offset."""
        cycles = len(sweep_ps)
        ref_edges = [1.0 + k * REF_PERIOD_NS for k in range(cycles)]
        div_points = ["0 0"]
        for edge, offset in zip(ref_edges, sweep_ps):
            start = edge + offset * 1e-3 - 0.025
            div_points += [f"{start:.6f}n 0", f"{start + 0.05:.6f}n {self.vdd:g}",
                           f"{start + 2:.6f}n {self.vdd:g}", f"{start + 2.05:.6f}n 0"]
        body = f"""
vdd vdd 0 {{vdd}}
{ref_source(ref_edges, self.vdd)}
xrefbuf refb refin vdd 0 sg13g2_buf_2
vdivsrc divsrc 0 pwl({' '.join(div_points)})
rdiv divsrc divin 50
xdivbuf div divin vdd 0 sg13g2_buf_1
xbbpd refb div e vdd 0 bbpd
xload e_out e vdd 0 sg13g2_buf_1
.control
tran 2p {ref_edges[-1] + REF_PERIOD_NS:.3f}n
wrdata {name}.txt v(refb) v(div) v(e)
.endc
"""
        self.corner.run(name, self.corner.deck(f"aitq loop {name}", body, stdcells=True))
        t, (refb, div, e) = sim.read_wrdata(self.corner.folder / name / f"{name}.txt", 3)
        ref_at = measure.crossings(t, refb, self.vdd / 2, "rise")
        div_at = measure.crossings(t, div, self.vdd / 2, "rise")
        if len(ref_at) != cycles or len(div_at) != cycles:
            raise sim.SimError(f"{name}: {len(ref_at)} REF and {len(div_at)} DIV edges, not {cycles}")
        offsets = div_at - ref_at
        decisions = np.array([np.interp(at + REF_PERIOD_NS * 0.9e-9, t, e) > self.vdd / 2 for at in ref_at])
        # DIV early (negative offset) reads high
        flips = np.nonzero(decisions[:-1] != decisions[1:])[0]
        if len(flips) != 1 or not decisions[0] or decisions[-1]:
            raise sim.SimError(f"{name}: decisions {decisions.astype(int).tolist()} do not flip once from 1 to 0")
        k = flips[0]
        return (offsets[k] + offsets[k + 1]) / 2, (sweep_ps[k] + sweep_ps[k + 1]) / 2

    def coarse_search(self):
        """The coarse code whose mid fine code lies nearest 4.000 GHz, by bisection on open-loop runs."""
        low, high, tried = 0, 31, {}
        while low <= high:
            code = (low + high) // 2
            tried[code] = self.open_loop(code, 256, f"coarse{code}", logic=False, stop_ns=SEARCH_NS)["hertz"]
            if tried[code] < F_TARGET:
                low = code + 1
            else:
                high = code - 1
        best = min(tried, key=lambda code: abs(tried[code] - F_TARGET))
        return best, tried

    def fit(self, coarse):
        """Fine-bank slope and the fine code for 4.000 GHz in the chosen band, from two open-loop runs."""
        upper = self.open_loop(coarse, 384, f"fine{coarse}_384", logic=False, stop_ns=FIRST_EDGE_NS - 1)["hertz"]
        middle = self.open_loop(coarse, 256, f"fine{coarse}_256", logic=False, stop_ns=FIRST_EDGE_NS - 1)["hertz"]
        kf = (upper - middle) / 128
        if not 20e3 < kf < 500e3:
            raise sim.SimError(f"fine step of {kf / 1e3:.1f} kHz is not a fine bank's")
        fine = int(round(256 + (F_TARGET - middle) / kf))
        return fine, kf, middle

    def codes(self):
        """Coarse and fine codes for 4.000 GHz. The short search runs can miss the band by one code,
        which the fit on full-length runs shows and the next band mends."""
        coarse, tried = self.coarse_search()
        for _ in range(2):
            fine, kf, middle = self.fit(coarse)
            if 16 <= fine <= 495:
                return coarse, fine, kf, middle
            coarse += 1 if fine > 495 else -1
        raise sim.SimError(f"no band holds 4.000 GHz with fine-code margin (last: band {coarse}, fine {fine})")

    def phase_edges(self, open_run, error_ps, aperture, cycles):
        """REF edges after the first, so REF reaches the detector error_ps after the decision point on DIV."""
        div = open_run["div"]
        if len(div) < 3:
            raise sim.SimError("the open-loop run gave fewer than three DIV edges")
        period = np.mean(np.diff(div[1:]))
        first = div[1]
        target = first - aperture + error_ps * 1e-12 - open_run["ref_delay"]
        while target < (FIRST_EDGE_NS + REF_PERIOD_NS / 2 + 1) * 1e-9:
            target += period
        return [FIRST_EDGE_NS] + [(target + k * REF_PERIOD_NS * 1e-9) * 1e9 for k in range(cycles)]


def read_codes(signals, vdd):
    """Codes along a run from their bit waveforms, most significant first."""
    return np.array([code_value(levels, vdd) for levels in zip(*signals)])


def main():
    clock = time.monotonic()
    bench = Bench()
    vdd = bench.vdd
    print(f"# corner {bench.corner.name}: block measurements on transistors", file=sys.stderr)

    # detector decision point and the codes for 4.000 GHz, transistors
    aperture = bench.aperture()
    print(f"aperture_ps = {aperture * 1e12:.3f}")
    coarse, fine, kf, middle = bench.codes()
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {fine}")
    print(f"fine_step_khz = {kf / 1e3:.2f}")

    # speed of the whole transistor deck on a slice
    save = ["v(refb)", "v(ph0)"]
    name, deck = bench.transistor_deck("slice", [FIRST_EDGE_NS], coarse, fine, START_GEAR, SLICE_NS, save)
    t, _, _, seconds = bench.run(name, deck, len(save))
    us_per_min = SLICE_NS * 1e-3 / (seconds / 60)
    print(f"ms_per_step = {seconds * 1e3 / len(t):.3f}")
    print(f"sim_us_per_min = {us_per_min:.4f}")
    full_minutes = SETTLE_CYCLES * REF_PERIOD_NS * 1e-3 / us_per_min
    print(f"full_run_min = {full_minutes:.1f}")
    whole = full_minutes <= FULL_RUN_LIMIT_MIN
    print(f"# the settling run on transistors would take {full_minutes:.0f} min, so "
          f"{'it runs whole' if whole else 'the behavioural settling run and a ten-cycle transistor run stand in'}",
          file=sys.stderr)
    print(f"settle_on_transistors = {int(whole)}")

    # settling run from the preset codes and a phase error
    save = ["v(refb)", "v(ph0)", "v(llock)", "v(ltrack)"]
    if whole:
        opened = bench.open_loop(coarse, fine, "open_transistor")
        edges = bench.phase_edges(opened, PHASE_ERROR_PS, aperture, SETTLE_CYCLES)
        name, deck = bench.transistor_deck("settle", edges, coarse, fine, START_GEAR,
                                           edges[-1] + REF_PERIOD_NS / 2, save)
    else:
        fit = {"kf": kf, "kc": 0.0, "fbase": middle - kf * 256, "tdiv": 150e-12}
        opened = bench.open_loop(coarse, fine, "open_behavioural", behavioural=fit)
        edges = bench.phase_edges(opened, PHASE_ERROR_PS, aperture, SETTLE_CYCLES)
        name, deck = bench.behavioural_deck("settle", edges, fit, coarse, fine, START_GEAR,
                                            edges[-1] + REF_PERIOD_NS / 2, save)
    t, (refb, div, lock, track), _, _ = bench.run(name, deck, len(save))
    ref_times, offsets = measure.edge_offsets(t, refb, div, vdd / 2)
    # the first REF edge only releases the divider
    ref_times, error = ref_times[1:], offsets[1:] - aperture
    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    settle = measure.settle_time(ref_times, error, 2e-12)
    print(f"settle_ns = {(settle - ref_times[0]) * 1e9:.1f}")
    locked_at = measure.lock_time(t, lock, vdd / 2)
    held = locked_at is not None and t[-1] - locked_at >= 2 * LOCK_WINDOW * REF_PERIOD_NS * 1e-9
    if locked_at is not None:
        print(f"lock_ns = {(locked_at - ref_times[0]) * 1e9:.1f}")
    print(f"settle_locked = {int(held)}")
    if whole:
        print(f"locked = {int(held)}")
        return

    # ten REF cycles on transistors alone, started in lock with DIV 5 ps late
    opened = bench.open_loop(coarse, fine, "open_transistor")
    edges = bench.phase_edges(opened, -CHECK_ERROR_PS, aperture, CHECK_CYCLES)
    save = ["v(refb)", "v(ph0)", "v(xpll.i_p)", "i(vdd)"] + [f"v(lf{k})" for k in range(8, -1, -1)]
    name, deck = bench.transistor_deck("check", edges, coarse, fine, START_GEAR,
                                       edges[-1] + REF_PERIOD_NS / 2, save)
    t, signals, _, _ = bench.run(name, deck, len(save))
    refb, div, tank, supply = signals[:4]
    fine_codes = read_codes(signals[4:], vdd)
    ref_times, offsets = measure.edge_offsets(t, refb, div, vdd / 2)
    ref_times, error = ref_times[1:], offsets[1:] - aperture

    # 32 tank cycles in every DIV period
    tank_edges = measure.crossings(t, tank, vdd, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    running = div_edges[div_edges > ref_times[0]]
    counts = [int(np.sum((tank_edges > a) & (tank_edges <= b))) for a, b in zip(running[:-1], running[1:])]
    count_ok = len(counts) >= CHECK_CYCLES - 2 and all(count == 32 for count in counts)
    print(f"check_periods = {len(counts)}")
    print(f"check_count_ok = {int(count_ok)}")

    # DIV starts late, so the first correction must raise the code and the error must then shrink.
    # The code moves one REF cycle after the edge that sampled, and the error one cycle after that.
    first_code = fine_codes[np.searchsorted(t, ref_times[1] + 0.5 * REF_PERIOD_NS * 1e-9)]
    sign_ok = first_code > fine and error[0] > 0 and error[5] < error[0] - 1e-12
    print(f"check_first_step = {int(first_code) - fine}")
    print(f"check_error_first_ps = {error[0] * 1e12:.2f}")
    print(f"check_error_fifth_ps = {error[5] * 1e12:.2f}")
    print(f"check_sign_ok = {int(sign_ok)}")

    window = (t >= ref_times[2]) & (t <= ref_times[-1])
    power = measure.average_power(t[window], supply[window], vdd, t[window][0], t[window][-1])
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"locked = {int(held and count_ok and sign_ok)}")
    print(f"# wall {time.monotonic() - clock:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
