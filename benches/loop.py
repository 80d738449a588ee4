#!/usr/bin/env python3
"""Loop bench: block measurements at the corner, the behavioural settling run and the transistor check pair."""

import dataclasses
import math
import os
import re
import sys
import time

import numpy as np

from aitq import codes, measure, sim
from aitq.model import CODE_PATH_S

# REF is timed at its buffer's input. The detector's kickback moves the buffer's output edge by a
# few ps with the state of DIV, so that edge would put the decision point in a different place in
# every run.
REF_PERIOD_NS = 8.0
REF_EDGE_PS = 50
RESET_NS = 0.3
F_TARGET = 4.000e9
STEPS_PER_CYCLE = 50
DIV_RATIO = 32

# Each tank gets a short current burst, Q a quarter cycle after I, so the DCO starts in the Q-lagging
# sequence close to its final swing.
KICK_MA = 3.0
KICK_NS = 0.1
KICK_PS = 60

# The first REF edge only releases the divider. The loop samples from the second DIV edge on, and the
# DCO is read over the DIV period that follows, before the first code change. The kicked DCO comes within
# 0.2 LSB of its final frequency by 10 ns, before that DIV period even with the release at 2 ns, so the
# runs wait no longer for it (check_late at tt in the CI run at 3348715, extracted banks).
RELEASE_NS = 2.0
STOP_AFTER_NS = 0.3
# The band runs read the last 4 ns, about 2 LSB above the final frequency, which only places the fit runs.
BAND_RUN_NS = 9.0

# transistor check pair
CHECK_GEAR = 1
CHECK_BETA = 16
CHECK_ERROR_PS = 15.0
CHECK_EDGES = 5
NULL_SHIFT_STEPS = 0.4
STEP_READ_NS = 2.0
SLOPE_TOLERANCE = 0.25
# The null run measures the pair's own floor, which needs no corner but the typical one.
NULL_CORNERS = ("tt",)
MODEL_TOLERANCE = 0.20
FREQUENCY_TOLERANCE_LSB = 2.0

# band search and fine fit
FINE_MID = 256
FINE_LOW, FINE_HIGH = 16, 495
FIT_SPAN = 12
BAND_STEP = 23e6
# Coarse steps on the check deck run from 19 to 24 MHz. A band read within 9 MHz of 4.000 GHz is
# therefore the nearest, and one read farther off gets its neighbour toward 4.000 GHz read too.
NEIGHBOUR_HZ = 9e6
# At fine 256 the check deck ran 16 to 36 MHz below the model's typed tuning table (tt, ss and ff in the CI
# run at 3348715), so the search starts from the table's band for 25 MHz above the target.
TABLE_OFFSET_HZ = 25e6
FINE_STEP = 88e3
# A fit run reads the DCO between the second and third DIV edges after the release. It ends a DCO cycle
# after the third, once that edge has cleared the crossing's hysteresis.
FIT_DIV_EDGES = 3
FIT_MARGIN_NS = 0.25

# behavioural settling run: a mid gear for the phase step, then the gears down to tracking
START_GEAR = 3
GEAR_DWELL = 64
LOCK_WINDOW = 32
LOCK_THRESHOLD = 16
# tail codes that the dco bench's amplitude trim selects at each corner
TAIL_CODES = {"tt": 4, "ss": 7, "ff": 2}
PHASE_ERROR_PS = 25.0
# One run at ss reached lock only at cycle 543, which then holds for two windows. The run stops once
# lock has held for two windows, so this is only its longest.
SETTLE_CYCLES = 640
SETTLE_BAND_PS = 2.0
# The behavioural oscillator and dividers hold no charge, so between the edges nothing asks for a short
# step, and the step control places the points about each edge. Over the first 9 REF cycles at tt the DIV
# offsets with a ceiling of 10, 20, 50, 100 and 200 ps all stayed within 0.8 ps of a 5 ps ceiling, and a
# 100 ps ceiling took 5.7 CPU-seconds against 10.2 at 20 ps and 35 at 5 ps (this branch).
SETTLE_MAX_STEP_PS = 100.0
# The open run that places REF has no REF edge near its DIV edges to pull points there. Against a 1 ps
# ceiling its DIV edges moved by up to 3 ps with a 100 ps ceiling and 0.6 ps with 20 ps, so it keeps
# 20 ps (tt, this branch).
OPEN_CYCLES = 3
OPEN_MAX_STEP_PS = 20.0

# The dividers' CML latches are symmetric, so a noiseless run starts them from a set state.
LATCH_START = {"xpll.xdiv2.ma": "{vdd - 0.17}", "xpll.xdiv2.mb": "{vdd - 0.2}",
               "xpll.xdiv2_dummy.ma": "{vdd - 0.17}", "xpll.xdiv2_dummy.mb": "{vdd - 0.2}"}

LOGIC_OUT = ["g2", "g1", "g0", "fail", "sat", "track", "lol", "lock", "divrst", "bias",
             "t3", "t2", "t1", "t0", "f8", "f7", "f6", "f5", "f4", "f3", "f2", "f1", "f0",
             "c4", "c3", "c2", "c1", "c0"]
FINE_BITS = [f"v(xpll.f{k})" for k in range(8, -1, -1)]
SUPPLIES = sim.pll_supplies()

# The lane samplers only load the clock buffers, so only the power run keeps them. The sequence
# detectors load the tanks and stay in every run.
CLOCK_LOADS = re.compile(r"(?i)xs_(i|q|ib|qb)\d\s")
CLOCK_LOAD_COUNT = 16


def code_value(levels, vdd):
    """A code from its bit voltages, most significant first."""
    return sum((1 << (len(levels) - 1 - k)) for k, level in enumerate(levels) if level > vdd / 2)


def read_codes(signals, vdd):
    """Codes along a run from their bit waveforms, most significant first."""
    weights = 1 << np.arange(len(signals) - 1, -1, -1)
    levels = np.array(signals) > vdd / 2
    return weights @ levels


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


def check_edges(first_ns, count):
    return [RELEASE_NS] + [first_ns + k * REF_PERIOD_NS for k in range(count)]


def lag_from_latency(latency_s):
    """The gain calibration's lag D: the first at which the sample it reads has seen each dither sign act
    for a whole REF cycle. With the RTL's indexing a sign acts for D less the latency in REF cycles, so D
    is the latency rounded up, plus one: 17.5 ns gives D = 4."""
    return math.ceil(latency_s / (REF_PERIOD_NS * 1e-9) - 1e-6) + 1


def lock_stop(step, stop_ns, hold_ns, vdd, max_step=None):
    """A transient that pauses on every edge of the lock line and ends once lock has stayed high for
    hold_ns, or at stop_ns."""
    half = f"{vdd / 2:g}"
    limit = f" 0 {max_step}" if max_step else ""
    return f"""let half = {half}
let hold = {hold_ns * 1e-9:.6e}
let last = {stop_ns * 1e-9:.6e}
let rise = -1
stop when v(llock) > {half}
tran {step} {stop_ns:.4f}n{limit}
let now = time[length(time) - 1]
while now < last - 1e-12
  let level = v(llock)[length(time) - 1]
  delete all
  if level > half
    if rise >= 0
      break
    end
    let rise = now
    let until = now + hold
    stop when time > $&until
    stop when v(llock) < {half}
  else
    let rise = -1
    stop when v(llock) > {half}
  end
  resume
  let now = time[length(time) - 1]
end"""


def edge_stop(step, stop_ns, node, count, after_ns, margin_ns, vdd):
    """A transient that ends margin_ns after the count-th rising edge of node after after_ns, or at
    stop_ns. The stops only pause the run, so its time points are those of the run to stop_ns."""
    half = f"{vdd / 2:g}"
    return f"""let half = {half}
let last = {stop_ns * 1e-9:.6e}
let margin = {margin_ns * 1e-9:.6e}
let edges = 0
stop when time > {after_ns * 1e-9:.6e}
tran {step} {stop_ns:.4f}n 0 {step}
let now = time[length(time) - 1]
while now < last - 1e-12
  let level = {node}[length(time) - 1]
  delete all
  if level > half
    stop when {node} < {half}
  else
    stop when {node} > {half}
  end
  resume
  let now = time[length(time) - 1]
  if {node}[length(time) - 1] > half
    if level <= half
      let edges = edges + 1
    end
  end
  if edges >= {count}
    let until = now + margin
    delete all
    stop when time > $&until
    resume
    break
  end
end"""


def without_clock_loads(text):
    """pll.spice without the instances that only load the clock buffers."""
    kept, removed, dropping = [], 0, False
    for line in text.splitlines():
        if line.startswith("+") and dropping:
            continue
        dropping = bool(CLOCK_LOADS.match(line))
        if dropping:
            removed += 1
        else:
            kept.append(line)
    if removed != CLOCK_LOAD_COUNT:
        raise sim.SimError(f"pll.spice has {removed} clock loads, not {CLOCK_LOAD_COUNT}")
    return "\n".join(kept) + "\n"


def logic_lines(folder, corner, coarse, fine, tail, gear, extra=""):
    """The loop logic in d_cosim, its input bridges and the bridges back to CMOS levels. REF reaches the
    logic's clock through a digital delay equal to the routed logic's code path at the corner
    (model.CODE_PATH_S: clock tree, clock-to-output and output buffer), so the outputs change the code
    path and the co-simulation's own 10 ps after REF, as in the model bench's output run. The delay sits
    outside the co-simulation, whose own events must never run ahead of ngspice's time."""
    vvp = sim.ROOT / "build" / "rtl" / "aitq_cosim.vvp"
    if not vvp.exists():
        raise sim.SimError(f"{vvp} is missing: run make rtl first")
    link = folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    args = [f"+coarse={coarse}", f"+fine={fine}", f"+tail={tail}", f"+gear={gear}",
            f"+geardwell={GEAR_DWELL}", "+biaswait=1", f"+window={LOCK_WINDOW}",
            f"+threshold={LOCK_THRESHOLD}"] + extra.split()
    quoted = " ".join(f'"{arg}"' for arg in ["./cosim.vvp"] + args)
    digital_out = " ".join("d" + name for name in LOGIC_OUT)
    level_out = " ".join("l" + name for name in LOGIC_OUT)
    path_ps = CODE_PATH_S[corner] * 1e12
    return f"""
vrst rstn 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n {{vdd}})
vlow low 0 0
ain [ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 ahi_q ahi_i qlag e rstn refb]
+ [dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0 dahi_q dahi_i dqlag de drstn drefb] tobits
.model tobits adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
aclock drefb dclock codepath
.model codepath d_buffer(rise_delay={path_ps:.1f}p fall_delay={path_ps:.1f}p)
alogic [dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0 dahi_q dahi_i dqlag de drstn dclock]
+ [{digital_out}] logic
.model logic d_cosim simulation="ivlng" delay=10p sim_args=[{quoted}]
aout [{digital_out}] [{level_out}] tolevels
.model tolevels dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=30p t_fall=30p)
"""


class Bench:
    def __init__(self):
        self.corner = sim.Corner()
        # same equations with no mismatch, and fewer devices in every run
        self.corner.fold_parallel()
        self.vdd = self.corner.vdd
        self.tstep_ps = 1e12 / (STEPS_PER_CYCLE * F_TARGET)
        self.ledger = []
        self.starts = {}
        if self.corner.name not in TAIL_CODES:
            raise sim.SimError(f"no preset tail code for corner {self.corner.name}")
        self.tail = TAIL_CODES[self.corner.name]

    # decks

    def pll_lines(self, edges_ns, whole=True):
        """The pll with its supplies and REF, whole or without the clock loads."""
        nodes = ["0" if port == "vss" else port for port in sim.pll_ports()]
        supplies = "\n".join(f"v{port} {port} 0 {{vdd}}" for port in SUPPLIES)
        netlist = sim.ROOT / "spice" / "pll.spice"
        if not whole:
            reduced = self.corner.folder / "pll_loop.spice"
            reduced.write_text(without_clock_loads(netlist.read_text()))
            netlist = reduced
        return f"""
.options klu
.include "{sim.ROOT / 'spice' / 'qdco.spice'}"
.include "{netlist}"
{supplies}
{ref_source(edges_ns, self.vdd)}
xpll {' '.join(nodes)} pll
"""

    def tank_kick(self):
        quarter_ns = 0.25e9 / F_TARGET
        width_ns = KICK_PS * 1e-3
        return "\n".join(
            f"ikick_{tank} xpll.{tank}_n xpll.{tank}_p pulse(0 {KICK_MA}m {start:.4f}n 10p 10p {width_ns:.4f}n)"
            for tank, start in (("i", KICK_NS), ("q", KICK_NS + quarter_ns)))

    def code_sources(self, coarse, fine, release_ns=None):
        """The logic's outputs as fixed levels. The divider is held, or released at release_ns."""
        lines = []
        for prefix, value, width in (("lc", coarse, 5), ("lf", fine, 9), ("lt", self.tail, 4)):
            lines += codes.level_bits(prefix, prefix, value, width, self.vdd)
        lines += codes.bias_and_reset(self.vdd, release_ns=release_ns)
        return "\n".join(lines)

    def operating_point(self, coarse, fine, whole=False):
        """Node voltages of the deck with the bias on, the codes set and the divider held, as .ic
        lines. The decks with the logic converge from these, held through their own operating point,
        but not from nothing. The pair often sits on a fit run's code, so each code's is kept."""
        if (coarse, fine, whole) in self.starts:
            return self.starts[coarse, fine, whole]
        name = f"op_{coarse}_{fine}" + ("_whole" if whole else "")
        body = self.pll_lines([], whole) + self.code_sources(coarse, fine) + "\n.control\nop\nprint all\n.endc\n"
        log = self.run_logged(name, self.corner.deck(f"aitq loop {name}", body, stdcells=True))
        nodes = {}
        for label, value in re.findall(r"(?m)^([\w.]+) = ([-+0-9.eE]+)$", log):
            driven = label in SUPPLIES + ["refsrc", "refin"] or (label[0] == "l" and "." not in label)
            if not driven:
                nodes[label] = float(value)
        if len(nodes) < 100:
            raise sim.SimError(f"{name}: only {len(nodes)} node voltages in the operating point")
        self.starts[coarse, fine, whole] = [f".ic v({label})={value:.6g}" for label, value in nodes.items()]
        return self.starts[coarse, fine, whole]

    def transistor_deck(self, name, edges_ns, coarse, fine, stop_ns, save, start=None, gear=CHECK_GEAR,
                        div_edges=None, whole=False):
        """The transistor deck with REF through 50 ohm and the tanks kicked, without the clock loads
        unless whole. With start (the .ic lines of its operating point) the logic drives the codes, else
        fixed levels do and the divider stays held. With div_edges the run ends at that many DIV edges
        after the release."""
        folder = self.corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        if start is None:
            driver, start = self.code_sources(coarse, fine), []
        else:
            driver = logic_lines(folder, self.corner.name, coarse, fine, self.tail, gear, "+hold=1")
        start = [line for line in start if line.split("(")[1].split(")")[0] not in LATCH_START]
        start += [f".ic v({node})={value}" for node, value in LATCH_START.items()]
        step = f"{self.tstep_ps:.4g}p"
        if div_edges is None:
            transient = f"tran {step} {stop_ns:.4f}n 0 {step}"
        else:
            transient = edge_stop(step, stop_ns, "v(ph0)", div_edges, RELEASE_NS, FIT_MARGIN_NS, self.vdd)
        body = "\n".join([self.pll_lines(edges_ns, whole), self.tank_kick(), driver, *start, ".control", transient,
                          f"wrdata {name}.txt {' '.join(save)}", ".endc"])
        return name, self.corner.deck(f"aitq loop {name}", body, stdcells=True)

    def behavioural_deck(self, name, edges_ns, fit, coarse, fine, gear, stop_ns, save, extra="", hold_ns=None,
                         max_step_ps=SETTLE_MAX_STEP_PS):
        """The settling run: oscillator and dividers behavioural, fitted at this corner; detector on
        transistors. With hold_ns the run ends once lock has stayed high for that long."""
        folder = self.corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        step = f"{2 * self.tstep_ps:.4g}p"
        limit = f"{max_step_ps:g}p"
        if hold_ns is None:
            transient = f"tran {step} {stop_ns:.4f}n 0 {limit}"
        else:
            transient = lock_stop(step, stop_ns, hold_ns, self.vdd, max_step=limit)
        body = f"""
.include "{sim.ROOT / 'spice' / 'behavioural' / 'dco_behav.spice'}"
vdd vdd 0 {{vdd}}
{ref_source(edges_ns, self.vdd)}
xrefbuf refb refin vdd 0 sg13g2_buf_2
* The behavioural oscillator reads the logic's levels directly. The kit buffers' 50 ps is nothing against
* the REF cycle, and leaving them out halves the run.
xdco i_p i_n q_p q_n ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 lc4 lc3 lc2 lc1 lc0 lf8 lf7 lf6 lf5 lf4 lf3 lf2 lf1 lf0 vdd 0
+ dco_behav fnom={F_TARGET} fbase={fit['fbase']:.9e} kc=0 kf={fit['kf']:.6e} tdiv={fit['tdiv']:.6e}
rdiv ph0 divin 50
xdivbuf div divin vdd 0 sg13g2_buf_1
xbbpd refb div e vdd 0 bbpd
xw_div div 0 cparasitic c=15f
vq qlag 0 0
vai ahi_i 0 0
vaq ahi_q 0 0
{logic_lines(folder, self.corner.name, coarse, fine, self.tail, gear, extra)}
.control
{transient}
wrdata {name}.txt {' '.join(save)}
.endc
"""
        return name, self.corner.deck(f"aitq loop {name}", body, stdcells=True)

    # runs

    def run_logged(self, name, deck):
        """One ngspice run; its CPU time goes in the ledger."""
        before = os.times()
        log = self.corner.run(name, deck)
        after = os.times()
        seconds = (after.children_user + after.children_system) - (before.children_user + before.children_system)
        self.ledger.append((name, seconds))
        print(f"# {name}: {seconds:.1f} CPU s")
        return log

    def run(self, name, deck, columns):
        self.run_logged(name, deck)
        t, signals = sim.read_wrdata(self.corner.folder / name / f"{name}.txt", columns)
        return t, signals

    def cpu_seconds(self, prefix=""):
        return sum(seconds for name, seconds in self.ledger if name.startswith(prefix))

    def points_per_cycle(self, name, t, hertz):
        points = len(t) / ((t[-1] - t[0]) * hertz)
        print(f"# {name}: {len(t)} points, {points:.1f} a DCO cycle")
        return points

    # detector

    def aperture(self):
        """The REF-to-DIV offset at which the detector's decision flips: a wide sweep, then a fine one."""
        _, source_ps = self.decision_sweep("aperture_wide", np.linspace(-100, 140, 13), 5, 20)
        flip, _ = self.decision_sweep("aperture_fine", source_ps + np.linspace(-10, 10, 11), 1.5, 5)
        return flip

    def decision_sweep(self, name, sweep_ps, step_ps, max_step_ps):
        """Detector decisions with DIV stepped past REF, one offset a REF cycle. Returns the flip point
        as DIV at the detector less REF at its buffer's input, and as the sources' offset. The wide sweep
        only brackets the flip, so it takes a coarse step. A 2 ps step stopped on a DIV corner with
        "timestep too small" in some sweeps, so the fine one starts at 1.5 ps.

        Between the edges the step may grow to max_step_ps, since most of each cycle waits for the
        retimed decision. With 5 ps in the fine sweep and 20 ps in the wide one, the decisions at tt, ss
        and ff were those of a fixed step, the flip moved by at most 0.1 ps, and the sweeps cost a third
        (this branch)."""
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
xw_refb refb 0 cparasitic c=15f
xbbpd refb div e vdd 0 bbpd
xload e_out e vdd 0 sg13g2_buf_1
.control
tran {step_ps}p {ref_edges[-1] + REF_PERIOD_NS:.3f}n 0 {max_step_ps}p
wrdata {name}.txt v(refin) v(div) v(e)
.endc
"""
        t, (ref, div, e) = self.run(name, self.corner.deck(f"aitq loop {name}", body, stdcells=True), 3)
        ref_at = measure.crossings(t, ref, self.vdd / 2, "rise")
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

    # DCO on the whole deck

    def band(self, coarse):
        """DCO frequency at the mid fine code with the divider held, read over the last 4 ns of a short
        run. Enough to choose the band."""
        name = f"band{coarse}"
        stop_ns = BAND_RUN_NS
        deck = self.transistor_deck(name, [], coarse, FINE_MID, stop_ns, ["v(xpll.i_p)", "v(xpll.i_n)"])
        t, (i_p, i_n) = self.run(*deck, 2)
        hertz, _ = measure.window_frequency(t, i_p - i_n, 0.0, (stop_ns - 4.0) * 1e-9, stop_ns * 1e-9)
        self.points_per_cycle(name, t, hertz)
        return hertz

    def open_run(self, coarse, fine):
        """The check deck at fixed codes: the logic releases the divider on the first REF edge and then
        sees no more. The DCO is read over the DIV period in which the pair will take its first
        sample."""
        name = f"fit{coarse}_{fine}"
        start = self.operating_point(coarse, fine)
        # the logic releases the divider its code path after the REF edge
        stop_ns = RELEASE_NS + CODE_PATH_S[self.corner.name] * 1e9 + 2 * REF_PERIOD_NS + 1.5
        save = ["v(refin)", "v(ph0)", "v(xpll.i_p)", "v(xpll.i_n)", "v(xpll.ck2)"]
        deck = self.transistor_deck(name, [RELEASE_NS], coarse, fine, stop_ns, save, start=start,
                                    div_edges=FIT_DIV_EDGES)
        t, (ref, div, i_p, i_n, ck2) = self.run(*deck, len(save))
        ref_at = measure.crossings(t, ref, self.vdd / 2, "rise")
        if len(ref_at) != 1:
            raise sim.SimError(f"{name}: {len(ref_at)} REF edges at the detector, not 1")
        div_at = measure.crossings(t, div, self.vdd / 2, "rise")
        div_at = div_at[div_at > ref_at[0]]
        if len(div_at) < 3:
            raise sim.SimError(f"{name}: {len(div_at)} DIV edges after the release, fewer than 3")
        tank = i_p - i_n
        hertz, drift = measure.window_frequency(t, tank, 0.0, div_at[1], div_at[2])
        tank_at = measure.crossings(t, tank, 0.0, "rise")
        cycles = np.sum((tank_at > div_at[1]) & (tank_at <= div_at[2]))
        if cycles != DIV_RATIO:
            raise sim.SimError(f"{name}: {cycles} DCO cycles in a DIV period, not {DIV_RATIO}")
        return {"name": name, "fine": fine, "hertz": hertz, "drift": drift, "div": div_at,
                "ref_delay": ref_at[0] - RELEASE_NS * 1e-9, "points": self.points_per_cycle(name, t, hertz),
                "tdiv": divider_delay(t, tank, ck2, div_at[1:])}

    def band_search(self):
        """The coarse code whose mid fine code lies nearest 4.000 GHz. The search starts from the band
        that the model's typed tuning table gives, less the check deck's offset. Each band's 1/f^2 is
        close to linear in the code, so the next try comes from the last two."""
        from aitq import model

        start, _ = model.parameters(self.corner.name).tuning(F_TARGET + TABLE_OFFSET_HZ)
        tried = {start: self.band(start)}
        coarse, slope = start, -2 * BAND_STEP / F_TARGET ** 3
        for _ in range(4):
            guess = coarse + (tried[coarse] ** -2 - F_TARGET ** -2) / -slope
            guess = int(np.clip(round(guess), 0, 31))
            if guess in tried:
                break
            tried[guess] = self.band(guess)
            slope = (tried[guess] ** -2 - tried[coarse] ** -2) / (guess - coarse)
            coarse = guess

        best = min(tried, key=lambda code: abs(tried[code] - F_TARGET))
        neighbour = best - 1 if tried[best] > F_TARGET else best + 1
        if abs(tried[best] - F_TARGET) > NEIGHBOUR_HZ and neighbour not in tried and 0 <= neighbour <= 31:
            tried[neighbour] = self.band(neighbour)
            best = min(tried, key=lambda code: abs(tried[code] - F_TARGET))
        return best, tried

    def fine_fit(self, coarse, middle):
        """Two runs of the check deck FIT_SPAN codes either side of the estimate, and a third if 4.000 GHz
        falls well outside them. Returns the fine code for 4.000 GHz, the fine step and the runs."""
        guess = int(np.clip(round(FINE_MID + (F_TARGET - middle) / FINE_STEP), FINE_LOW + FIT_SPAN,
                            FINE_HIGH - FIT_SPAN))
        runs = [self.open_run(coarse, guess - FIT_SPAN), self.open_run(coarse, guess + FIT_SPAN)]
        for _ in range(2):
            low, high = sorted(runs, key=lambda run: abs(run["hertz"] - F_TARGET))[:2]
            low, high = sorted((low, high), key=lambda run: run["fine"])
            kf = (high["hertz"] - low["hertz"]) / (high["fine"] - low["fine"])
            if not 20e3 < kf < 500e3:
                raise sim.SimError(f"fine step of {kf / 1e3:.1f} kHz is not a fine bank's")
            exact = low["fine"] + (F_TARGET - low["hertz"]) / kf
            fine = int(round(exact))
            if not FINE_LOW <= fine <= FINE_HIGH:
                raise sim.SimError(f"band {coarse} needs fine code {fine}, outside {FINE_LOW} to {FINE_HIGH}")
            if low["fine"] - FIT_SPAN <= exact <= high["fine"] + FIT_SPAN or any(r["fine"] == fine for r in runs):
                break
            runs.append(self.open_run(coarse, fine))
        return fine, kf, low, high, runs

    def place(self, low, high, fine, aperture, error_s):
        """Source time of the first sampling REF edge, so that REF reaches its buffer error_s before
        the decision point on the DIV edge, that DIV edge read between the two nearest fit runs."""
        if abs(low["div"][1] - high["div"][1]) > 0.25 / F_TARGET:
            raise sim.SimError(f"the fit runs' DIV edges are {abs(low['div'][1] - high['div'][1]) * 1e12:.0f} ps "
                               "apart, so the divider started on different DCO cycles")
        share = (fine - low["fine"]) / (high["fine"] - low["fine"])
        div_at = low["div"][1] + share * (high["div"][1] - low["div"][1])
        ref_delay = low["ref_delay"] + share * (high["ref_delay"] - low["ref_delay"])
        return (div_at - aperture - error_s - ref_delay) * 1e9

    # check pair

    def check_run(self, name, first_ns, coarse, fine, start):
        edges = check_edges(first_ns, CHECK_EDGES)
        save = ["v(refin)", "v(ph0)", "v(xpll.i_p)", "v(xpll.i_n)"] + FINE_BITS
        deck = self.transistor_deck(name, edges, coarse, fine, edges[-1] + STOP_AFTER_NS, save, start=start)
        t, signals = self.run(*deck, len(save))
        ref, div, i_p, i_n = signals[:4]
        tank = i_p - i_n
        ref_at = measure.crossings(t, ref, self.vdd / 2, "rise")[1:]
        div_at = measure.crossings(t, div, self.vdd / 2, "rise")
        if len(ref_at) != CHECK_EDGES:
            raise sim.SimError(f"{name}: {len(ref_at)} sampling REF edges, not {CHECK_EDGES}")
        offsets, paired = measure.nearest_offsets(ref_at, div_at, REF_PERIOD_NS * 1e-9 / 4)
        tank_at = measure.crossings(t, tank, 0.0, "rise")
        running = div_at[div_at > ref_at[0] - REF_PERIOD_NS * 1e-9 / 2]
        counts = [int(np.sum((tank_at > a) & (tank_at <= b))) for a, b in zip(running[:-1], running[1:])]
        first = (t >= ref_at[0]) & (t <= ref_at[1])
        return {"name": name, "t": t, "ref": ref_at, "div": paired, "offsets": offsets, "counts": counts,
                "tank": tank, "codes": read_codes(signals[4:], self.vdd),
                "swing": float(np.ptp(i_p[first]) / 2)}

    def power_run(self, first_ns, coarse, fine):
        """Supply power of the whole deck, clock loads included, over the first sampling REF cycle of
        the late run. Over each of the late run's four REF cycles the total moved by at most 0.02 mW
        (tt, CI run at 3348715)."""
        name = "check_power"
        edges = check_edges(first_ns, 2)
        save = ["v(refin)"] + [f"i(v{port})" for port in SUPPLIES]
        deck = self.transistor_deck(name, edges, coarse, fine, edges[-1] + STOP_AFTER_NS, save,
                                    start=self.operating_point(coarse, fine, whole=True), whole=True)
        t, signals = self.run(*deck, len(save))
        ref_at = measure.crossings(t, signals[0], self.vdd / 2, "rise")
        if len(ref_at) != 3:
            raise sim.SimError(f"{name}: {len(ref_at)} REF edges, not 3")
        return {port: measure.average_power(t, current, self.vdd, ref_at[1], ref_at[2])
                for port, current in zip(SUPPLIES, signals[1:])}


def divider_delay(t, tank, ck2, div_at):
    """Delay from the DCO edge that clocks the divider to each DIV edge: the 2 GHz clock's last rising
    edge before DIV, and the DCO's last rising edge before that."""
    ck2_at = measure.crossings(t, ck2, float(np.mean(ck2)), "rise")
    tank_at = measure.crossings(t, tank, 0.0, "rise")
    delays = []
    for edge in div_at:
        clock = ck2_at[ck2_at < edge]
        source = tank_at[tank_at < clock[-1]] if len(clock) else []
        if not len(clock) or not len(source):
            raise sim.SimError("no DCO and 2 GHz edges before a DIV edge")
        delays.append(edge - source[-1])
    return float(np.mean(delays))


def check_pair(bench, coarse, fine, low, high, aperture):
    """The transistor pair, REF either side of the decision point, and at tt the null run of the same
    sign as the first, shifted by a fraction of a time step."""
    start = bench.operating_point(coarse, fine)
    shift = NULL_SHIFT_STEPS * bench.tstep_ps * 1e-12
    late = bench.place(low, high, fine, aperture, CHECK_ERROR_PS * 1e-12)
    early = bench.place(low, high, fine, aperture, -CHECK_ERROR_PS * 1e-12)
    runs = {"late": bench.check_run("check_late", late, coarse, fine, start),
            "early": bench.check_run("check_early", early, coarse, fine, start)}
    if bench.corner.name in NULL_CORNERS:
        runs["null"] = bench.check_run("check_null", late - shift * 1e9, coarse, fine, start)
    else:
        print(f"# check_null: not run at {bench.corner.name}, since the pair's floor is measured at "
              f"{' and '.join(NULL_CORNERS)} only")
    return runs, bench.power_run(late, coarse, fine)


def report_pair(bench, runs, fine, kf, aperture):
    period = REF_PERIOD_NS * 1e-9
    late, early = runs["late"], runs["early"]
    errors = {key: run["offsets"] - aperture for key, run in runs.items()}
    print(f"check_error_late_ps = {errors['late'][0] * 1e12:.2f}")
    print(f"check_error_early_ps = {errors['early'][0] * 1e12:.2f}")
    # REF is placed on the DIV edge of the fit runs, which no REF edge disturbs. The detector's kickback
    # then moves the DIV edge that the check runs show by a few ps, so only the sides are held here.
    placed = all(CHECK_ERROR_PS / 3 < sign * errors[key][0] * 1e12 < 3 * CHECK_ERROR_PS
                 for key, sign in (("late", 1), ("early", -1)))

    # 32 DCO cycles in every DIV period
    counts = [count for run in runs.values() for count in run["counts"]]
    count_ok = all(len(run["counts"]) >= CHECK_EDGES - 1 for run in runs.values()) and set(counts) == {DIV_RATIO}
    print(f"check_periods = {len(counts)}")
    print(f"check_count_ok = {int(count_ok)}")

    # DCO over the first DIV period, before any code moves
    hertz, drift = measure.window_frequency(late["t"], late["tank"], 0.0, late["div"][0], late["div"][1])
    frequency_lsb = (hertz - F_TARGET) / kf
    print(f"check_freq_err_lsb = {frequency_lsb:.2f}")
    print(f"drift_lsb = {drift / kf:.2f}")
    print(f"check_swing_v = {late['swing']:.3f}")
    bench.points_per_cycle(late["name"], late["t"], hertz)

    # codes along the pair, from the preset, averaged over each DIV period
    means = {key: measure.interval_means(run["t"], run["codes"] - fine, run["div"]) for key, run in runs.items()}
    # The codes also differ for the few ps by which the two runs' logic edges are apart, and while the
    # bits of a code change pass through other codes, so the split must last a nanosecond.
    split = measure.first_difference(late["t"], late["codes"], early["t"], early["codes"], CHECK_BETA, 1e-9)
    latency = split - late["ref"][0]
    print(f"latency_ns = {latency * 1e9:.3f}")
    print(f"lag_d = {lag_from_latency(latency)}")

    # Each run's first correction is taken from the middle of the two codes just after they split,
    # because the sample at the release edge saw DIV held and moved both codes alike a cycle earlier.
    # The codes are read 2 ns after the split, once the bit lines have settled: at ss a step from 407
    # to 375 passed through 439 and 503 while bit 7 fell, for 0.54 ns.
    after = [int(run["codes"][np.searchsorted(run["t"], split + STEP_READ_NS * 1e-9)]) for run in (late, early)]
    middle = (after[0] + after[1]) / 2
    print(f"check_first_late_lsb = {after[0] - middle:.1f}")
    print(f"check_first_early_lsb = {after[1] - middle:.1f}")
    step_ok = abs(after[0] - middle - CHECK_BETA) <= 1.5 and abs(after[1] - middle + CHECK_BETA) <= 1.5

    difference = errors["late"] - errors["early"]
    code_difference = means["late"] - means["early"]
    for k in range(len(difference)):
        spread = f", code difference over the next cycle {code_difference[k]:7.2f} LSB" if k < len(code_difference) else ""
        print(f"# REF edge {k}: error difference {difference[k] * 1e12:8.3f} ps{spread}")
    slope, residual = measure.phase_slope(errors["late"], errors["early"], means["late"], means["early"])
    expected = kf * period / F_TARGET
    print(f"check_slope_ps_per_lsb = {slope * 1e12:.4f}")
    print(f"check_expected_ps_per_lsb = {expected * 1e12:.4f}")
    print(f"check_slope_ratio = {slope / expected:.3f}")
    print(f"check_residual_ps = {residual * 1e12:.4f}")
    if "null" in runs:
        if np.max(np.abs(means["null"] - means["late"])) > 0.1:
            raise sim.SimError("the null run's codes differ from the late run's, so it is no null")
        floor = float(np.max(np.abs(np.diff(errors["null"] - errors["late"]))))
        print(f"check_floor_ps = {floor * 1e12:.4f}")
        print(f"check_floor_ps_per_lsb = {floor / np.max(np.abs(code_difference)) * 1e12:.5f}")
    slope_ok = measure.gain_within(slope, expected, SLOPE_TOLERANCE)
    return placed and count_ok and step_ok and slope_ok and abs(frequency_lsb) <= FREQUENCY_TOLERANCE_LSB, \
        {"latency": latency, "errors": errors}


def report_power(domains):
    total = sum(domains.values())
    print(f"power_mw = {total * 1e3:.3f}")
    for port, value in domains.items():
        print(f"power_{port.removeprefix('vdd_')}_mw = {value * 1e3:.3f}")


def model_cancel_time(model, params, coarse, fine, starts):
    """REF cycles for the model's pair, run like the transistor pair, to cancel the step between them."""
    traces = [model.run_pair(params, coarse, fine, start, CHECK_GEAR, CHECK_EDGES) for start in starts]
    return measure.cancel_time(traces[0].error_s - traces[1].error_s)


def model_match(bench, coarse, fine, kf, fit_run, latency, aperture, errors):
    """The phase-domain model's pair, with this bench's fine step, band, latency and decision point,
    against the transistor pair on the time to cancel the step between the two runs."""
    try:
        from aitq import model
    except ImportError:
        print("# the phase-domain model is not in this tree, so settle_err_pct is not measured", file=sys.stderr)
        return None
    params = model.parameters(bench.corner.name)
    band, steps = list(params.band_hz), list(params.kf_hz)
    band[coarse] = fit_run["hertz"] - kf * fit_run["fine"]
    steps[coarse] = kf
    params = dataclasses.replace(params, band_hz=band, kf_hz=steps, latency_s=latency, decision_s=aperture)
    pair = measure.cancel_time(errors["late"] - errors["early"])
    modelled = model_cancel_time(model, params, coarse, fine, (errors["late"][0], errors["early"][0]))
    print(f"check_cancel_cycles = {pair:.3f}")
    print(f"model_cancel_cycles = {modelled:.3f}")
    return 100 * abs(modelled - pair) / pair


def settle(bench, coarse, fine, kf, fit_run, aperture):
    """The behavioural settling run from the preset codes and a phase error, with its open run to place REF."""
    vdd = bench.vdd
    fit = {"kf": kf, "fbase": fit_run["hertz"] - kf * fit_run["fine"], "tdiv": fit_run["tdiv"]}
    name, deck = bench.behavioural_deck("settle_open", [RELEASE_NS], fit, coarse, fine, START_GEAR,
                                        RELEASE_NS + OPEN_CYCLES * REF_PERIOD_NS, ["v(refin)", "v(div)"],
                                        max_step_ps=OPEN_MAX_STEP_PS)
    t, (ref, div) = bench.run(name, deck, 2)
    ref_at = measure.crossings(t, ref, vdd / 2, "rise")
    div_at = measure.crossings(t, div, vdd / 2, "rise")
    div_at = div_at[div_at > ref_at[0] + REF_PERIOD_NS * 1e-9 / 2 + 1e-9]
    if len(ref_at) != 1 or len(div_at) < 1:
        raise sim.SimError(f"settle_open: {len(ref_at)} REF and {len(div_at)} DIV edges")
    first = (div_at[0] - aperture + PHASE_ERROR_PS * 1e-12 - (ref_at[0] - RELEASE_NS * 1e-9)) * 1e9
    edges = check_edges(first, SETTLE_CYCLES)

    # Lock is judged at window ends, so half a REF cycle past the second window shows its outcome.
    save = ["v(refin)", "v(div)", "v(llock)", "v(ltrack)"]
    hold_ns = (2 * LOCK_WINDOW + 0.5) * REF_PERIOD_NS
    name, deck = bench.behavioural_deck("settle", edges, fit, coarse, fine, START_GEAR,
                                        edges[-1] + REF_PERIOD_NS / 2, save, hold_ns=hold_ns)
    t, (ref, div, lock, track) = bench.run(name, deck, len(save))
    cycles = int(np.sum(np.array(edges[1:]) * 1e-9 <= t[-1]))
    print(f"settle_cycles = {cycles}")
    ref_times, offsets = measure.edge_offsets(t, ref, div, vdd / 2)
    ref_times, error = ref_times[1:], offsets[1:] - aperture
    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    settled = measure.settle_time(ref_times, error, SETTLE_BAND_PS * 1e-12)
    print(f"settle_ns = {(settled - ref_times[0]) * 1e9:.1f}")
    locked_at = measure.lock_time(t, lock, vdd / 2)
    held = locked_at is not None and t[-1] - locked_at >= 2 * LOCK_WINDOW * REF_PERIOD_NS * 1e-9
    if locked_at is not None:
        print(f"lock_ns = {(locked_at - ref_times[0]) * 1e9:.1f}")
        print(f"lock_cycle = {int(np.sum(ref_times <= locked_at))}")
    print(f"settle_locked = {int(held)}")
    return held


def main():
    clock = time.monotonic()
    bench = Bench()
    print(f"# corner {bench.corner.name}", file=sys.stderr)

    # detector decision point, transistors
    aperture = bench.aperture()
    print(f"aperture_ps = {aperture * 1e12:.3f}")

    # band and fine code for 4.000 GHz on the check deck
    coarse, tried = bench.band_search()
    for code in sorted(tried):
        print(f"# band {code}: {tried[code] / 1e9:.6f} GHz at fine {FINE_MID}")
    fine, kf, low, high, runs = bench.fine_fit(coarse, tried[coarse])
    for run in runs:
        print(f"# {run['name']}: {run['hertz'] / 1e9:.7f} GHz, drift {run['drift'] / 1e3:.1f} kHz, "
              f"{run['points']:.1f} points a cycle")
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {fine}")
    print(f"preset_tail = {bench.tail}")
    print(f"fine_step_khz = {kf / 1e3:.2f}")
    print(f"div_delay_ps = {low['tdiv'] * 1e12:.1f}")
    print(f"fit_points_per_cycle = {min(run['points'] for run in runs):.1f}")

    # transistor check pair
    runs, power = check_pair(bench, coarse, fine, low, high, aperture)
    pair_ok, pair = report_pair(bench, runs, fine, kf, aperture)
    report_power(power)
    print(f"check_ok = {int(pair_ok)}")

    # the model bench's latency from its own block runs at this corner, against the pair's
    from benches.model import model_latency
    before = os.times()
    modelled = model_latency(bench.corner)
    after = os.times()
    bench.ledger.append(("model_latency", after.children_user + after.children_system
                         - before.children_user - before.children_system))
    print(f"model_latency_ns = {modelled['latency_s'] * 1e9:.3f}")
    print(f"latency_gap_ns = {abs(modelled['latency_s'] - pair['latency']) * 1e9:.3f}")

    # model against the pair
    nearest = min((low, high), key=lambda run: abs(run["fine"] - fine))
    mismatch = model_match(bench, coarse, fine, kf, nearest, pair["latency"], aperture, pair["errors"])
    if mismatch is not None:
        print(f"settle_err_pct = {mismatch:.1f}")

    # behavioural settling run
    held = settle(bench, coarse, fine, kf, nearest, aperture)

    print(f"locked = {int(held and pair_ok)}")
    for stage in ("aperture", "band", "op", "fit", "check", "model", "settle"):
        print(f"cpu_s_{stage} = {bench.cpu_seconds(stage):.1f}")
    print(f"cpu_min = {bench.cpu_seconds() / 60:.2f}")
    print(f"# wall {time.monotonic() - clock:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
