#!/usr/bin/env python3
"""DCO bench on its own bias and loads: trim, bands, fine steps, oxide voltage, start-up and loop gain."""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from aitq import measure, sim
from aitq.codes import bits

COARSE_CODES = range(32)
FINE_TOP = 511
FINE_STEPS = [0, 1, 255, 256, 510, 511]
OXIDE_FINE = 0b101010101
TAIL_TOP = 15

# Trim runs at mid band, as the sequencer does. The tank's common-mode drop at the start pulls the
# detector's gate bias down by about 30 mV, and vpk - vref then recovers with a time constant of about
# 20 ns (in a 48 ns tt run code 4 read low at 16 ns and high from 24 ns on, and code 3 still rose by
# 2 mV over the last 8 ns). Since the detector output only rises during a trial, a trial ends as soon as
# either comparator goes high. A trial that is still low at 16 ns has a settled tank by then, and its
# last cycle is replayed into the bias, detectors and comparators alone, which are read where the
# sequencer reads them: TRIM_WAIT cycles of REF after the code changes, less the two of the ahi
# synchronizer.
TRIM_CODES = (16, 256)
TRIM_START_CODE = 8
REF_NS = 8.0
TRIM_WAIT_CYCLES = 40
SYNC_CYCLES = 2
TRIM_READ_NS = (TRIM_WAIT_CYCLES - SYNC_CYCLES) * REF_NS
TRIM_TANK_FILE = "trim_tank.txt"
REPLAY_POINTS = 256
REPLAY_HARMONICS = 12
# The replay's step control refines the peaks on its own: code 3 at tt read the same to 0.01 mV at 16
# and 50 steps a cycle, in a quarter of the CPU time.
HOLD_STEPS_PER_CYCLE = 16

# run timing (ns)
KICK_NS = 0.6
TRIM_START_NS = 15.0
TRIM_STOP_NS = 16.0
TRIM_RATE_RISE = 6
COARSE_WINDOW_NS = 2.4
OXIDE_START_NS = 2.4
OXIDE_STOP_NS = 4.0

# Coarse and fine frequencies are read between rising crossings counted from the start, so that
# adjacent codes and both fine ends are read at the same point of their settling. With the five-unit
# vbp diode and the lift follower the slow part of the start (tail bias and lift rail, which kept the
# band moving for over 20 ns) is gone, but the swing and the tank's common mode still settle over about
# 5 ns, ringing in the top bands. In tt runs of 12 codes against rise 30, rises 11 to 13 read spans
# 0.08 to 0.64 MHz high and steps within 0.1 MHz, while rises 9 to 11 read spans 0.33 to 1.0 MHz high,
# so the coarse reading stays at rise 11. One period is enough there: single periods follow a smooth
# settling curve (0.3 MHz a period at rise 11 at tt), which adjacent codes share. The fine pair 255 and
# 256 differs on every line and drifts apart for longer: in the top band at tt its step read 182, 132
# and 127 kHz over eight periods from rises 11, 20 and 26. The steps 0 to 1 and 510 to 511 stayed
# within 5 kHz of their late values from rise 7 over four periods.
COARSE_FIRST_RISE = 11
COARSE_PERIODS = 1
FINE_FIRST_RISES = {0: 7, 1: 7, 255: 20, 256: 20, 510: 7, 511: 7}
FINE_PERIODS = {0: 4, 1: 4, 255: 8, 256: 8, 510: 4, 511: 4}
TRIM_RATE_PERIODS = 2

# Each run stops just past its last counted rise, for a band up to 5 % slower than estimated. A coarse
# run after the first of its half stops 2 % after the last rise of the code below it at the same fine
# end, since the bands rise with code. At tt that took 13 ns off the 206 ns of coarse runs.
STOP_MARGIN = 0.95
COARSE_STOP_MARGIN = 1.02
SETTLED_START_NS = 9.0
SETTLED_STOP_NS = 12.0
SETTLED_PERIODS = 10

# The run at the 4 GHz codes goes on to read the drift after a start over the window in which the
# loop's check pair takes its first DIV period, about 10 to 18 ns after its own start, with the
# check pair's own line fit.
DRIFT_WINDOW_NS = (10.0, 18.0)
DRIFT_FILE = "target_tank.txt"
# A slow start is still a start: at ss, 125 C, tail code 5 the swing from a small kick was 0.073 V
# at 15 ns and 0.16 V by 24 ns, so the start-up run is read at 30 ns.
START_STOP_NS = 30.0
START_WINDOWS_NS = [(0.3, 1.3), (9.0, 10.0), (19.0, 20.0), (29.0, 30.0)]

# A start-up kick of 20 uA for 0.25 ns, a few mV on the tank, against 1.5 mA for the other runs.
SMALL_KICK_MA = 0.02
SMALL_KICK_NS = 0.25

STEPS_PER_CYCLE = 50

# The start-up run reads the swing alone, so it takes half the steps. Against 50 steps a cycle its
# swing at 30 ns at tt moved by 15 uV and at 10 ns by 1.1 mV, in 41 % less CPU time (scratch runs on
# this branch). Its frequency in the log reads about 0.35 % low, the trapezoidal pull at 25 steps.
START_STEPS_PER_CYCLE = 25


def step_ps(hertz, steps=STEPS_PER_CYCLE):
    return 1e12 / (steps * hertz)


def guess_hertz(coarse):
    """An upper guess of a band's top frequency at any corner, for the time step alone."""
    return (3.65 + 0.8 * coarse / 31) * 1.06e9


def testbench(corner, kick_ma=1.5, kick_ns=KICK_NS, dco="qdco", samplers=True, comparators=True):
    """The DCO on its own bias and DAC, loaded by its next stages, with a start-up kick.

    Codes come from DC sources through kit inverters, and set_code moves them between runs. Without
    samplers the buffers drive their route capacitance alone. Without comparators the detectors hold
    their outputs alone, and the bias outputs ib_c0 and ib_c1 are left open.
    """
    vdd = corner.vdd
    lines = [f'.include "{sim.ROOT / "spice" / "qdco.spice"}"',
             "vdd vdd 0 {vdd}",
             "vdd_dco vdd_dco 0 {vdd}"]

    # bias and tail DAC
    lines += ["ven en_in 0 dc 0",
              "xinv_en en en_in vdd 0 sg13g2_inv_1",
              "xbias vdd 0 en ib_dac ib_div ib_dq ib_b0 ib_b1 ib_b2 ib_b3 ib_c0 ib_c1 vref cgm_bias",
              "xdac vdd 0 en ib_dac tb3 tb2 tb1 tb0 vbp tail_dac",
              "xw_vref vref 0 cparasitic c=20f"]

    # codes through kit inverters
    # An inverter from an inverted source has the output stage of sg13g2_buf_1 with half its devices,
    # which are a fifth of the deck. Every code line starts at 0.
    for name, width in (("t", 4), ("c", 5), ("f", 9)):
        for k in range(width):
            lines.append(f"v{name}{k} {name}s{k} 0 dc {vdd}")
            lines.append(f"xb{name}{k} {name}b{k} {name}s{k} vdd 0 sg13g2_inv_1")

    coarse_pins = " ".join(f"cb{k}" for k in range(4, -1, -1))
    fine_pins = " ".join(f"fb{k}" for k in range(8, -1, -1))
    lines.append(f"xdco i_p i_n q_p q_n {coarse_pins} {fine_pins} vbp vdd_dco 0 {dco}")

    # amplitude detection
    lines += ["xpk_i i_p i_n vpk_i vdd 0 peak_det",
              "xpk_q q_p q_n vpk_q vdd 0 peak_det"]
    if comparators:
        lines += ["xcmp_i vpk_i vref ahi_i ib_c0 vdd 0 amp_cmp",
                  "xcmp_q vpk_q vref ahi_q ib_c1 vdd 0 amp_cmp"]

    # divider on I, its dummy on Q
    lines += ["xdiv2 i_p i_n ck2 ib_div vdd 0 div2_cml",
              "xdiv2_dummy q_p q_n ck2_dummy ib_dq vdd 0 div2_cml",
              "xw_ck2 ck2 0 cparasitic c=10f"]

    # sequence detector and its mirror, which load the tanks
    lines += ["xqlag i_p i_n q_p q_n qlag en vdd 0 seqdet",
              "xqdum q_p q_n i_p i_n qdum en vdd 0 seqdet",
              "xw_qlag qlag 0 cparasitic c=5f"]

    # buffers with their lanes and routes
    for phase, (plus, minus, bias) in {"i": ("i_p", "i_n", "ib_b0"), "q": ("q_p", "q_n", "ib_b1"),
                                       "ib": ("i_n", "i_p", "ib_b2"), "qb": ("q_n", "q_p", "ib_b3")}.items():
        lines.append(f"xbuf_{phase} {plus} {minus} clk_{phase} {bias} vdd 0 clkbuf")
        if samplers:
            lines += [f"xs_{phase}{lane} clk_{phase} vdd 0 sampler" for lane in range(4)]
        lines.append(f"xw_clk_{phase} clk_{phase} 0 cparasitic c=80f")

    # The kick starts both tanks in the Q-lagging mode, so the run skips the slow build-up from noise.
    lines.append(f"bkick_i i_p i_n i={kick_ma}m*sin(2*pi*4e9*time)*(time<{kick_ns}n)")
    lines.append(f"bkick_q q_p q_n i=-{kick_ma}m*cos(2*pi*4e9*time)*(time<{kick_ns}n)")
    # KLU gave the same frequencies to 12 digits and saved about 5 % of the run time. The looser
    # tolerances left four tt coarse runs the same to 1 kHz and took 8 % fewer Newton iterations.
    lines.append(".options method=trap klu reltol=1e-2 vntol=1e-4 abstol=1e-9")
    return "\n".join(lines)


def set_code(corner, source, code, width):
    """The inverted source levels that put a code on its lines."""
    return [f"alter {source}{k} dc = {corner.vdd * (1 - bit)}" for k, bit in enumerate(bits(code, width))]


def frequency_measures(tag, start_ns, periods):
    """Frequency over whole periods, printed in full because a meas line keeps seven digits."""
    return [f"meas tran {tag}_a when vi=0 rise=1 td={start_ns}n",
            f"meas tran {tag}_b when vi=0 rise={periods + 1} td={start_ns}n",
            f"let {tag}_hz = {periods} / ({tag}_b - {tag}_a)",
            f"print {tag}_hz"]


def rise_measures(tag, first, periods):
    """Frequency between two rising crossings counted from the start of the run."""
    return [f"meas tran {tag}_a when vi=0 rise={first}",
            f"meas tran {tag}_b when vi=0 rise={first + periods}",
            f"let {tag}_hz = {periods} / ({tag}_b - {tag}_a)",
            f"print {tag}_hz"]


def band_estimate(trim_hertz, coarse):
    """A band's frequency scaled from the trim run's, for the length of a run alone."""
    return trim_hertz * guess_hertz(coarse) / guess_hertz(TRIM_CODES[0])


def stop_ns(last_rise, hertz):
    """A run length that reaches the given rise even if the band runs 5 % slow."""
    return math.ceil(last_rise / (STOP_MARGIN * hertz) * 1e11) / 100


def window_measures(tag, start_ns, stop_ns=None):
    """Tank swing and the Q delay behind I in one window, to the end of the run unless given."""
    end = f" to={stop_ns}n" if stop_ns is not None else ""
    return [f"meas tran {tag}_max max v(i_p) from={start_ns}n{end}",
            f"meas tran {tag}_min min v(i_p) from={start_ns}n{end}",
            f"meas tran {tag}_lag trig vi val=0 rise=1 td={start_ns}n targ vq val=0 rise=1 td={start_ns}n"]


def opening(corner, saves, **options):
    return [testbench(corner, **options), ".control", "set numdgt = 12", "save " + " ".join(saves)]


# Every run but the oxide walk and the loop gain leaves out the samplers, a fifth of the deck's devices.
# Behind the buffers they moved the tank swing by 3 uV and coarse 16 and 31 at both fine ends by at most
# 16 kHz (tt, tail 5), and at ss one of the fine deck's seven readings by 2.1 kHz with the other six the
# same to 12 digits (scratch runs on this branch). Such shifts come from the time steps, not the load.
# The runs that read no comparator leave out both comparators as well, 20 of the remaining 309 transistors.
# Behind the detectors they moved the 64 coarse readings at tt by at most 19 kHz (scratch run on this branch).
NO_SAMPLERS = {"samplers": False}
TANK_ONLY = {"samplers": False, "comparators": False}


def setting(corner, tail, coarse, fine):
    """Every code for the next run.

    A run after another in the same session starts from a wrong state unless the circuit is reset
    (a centre tap began one run at 1.3 V), and reset undoes every alter, so each run sets all codes.
    """
    return (["reset"] + set_code(corner, "vt", tail, 4) + set_code(corner, "vc", coarse, 5)
            + set_code(corner, "vf", fine, 9))


TANK_SAVES = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"]


def trim_deck(corner, tail):
    """One trim trial at mid band: both comparator outputs, the detector levels and the swing."""
    body = opening(corner, TANK_SAVES + ["v(ahi_i)", "v(ahi_q)", "v(vpk_i)", "v(vpk_q)", "v(vref)", "i(vdd_dco)"],
                   **NO_SAMPLERS)
    body += setting(corner, tail, *TRIM_CODES)
    body += [f"stop when v(ahi_i) > {corner.vdd / 2}", f"stop when v(ahi_q) > {corner.vdd / 2}"]
    body.append(f"tran {step_ps(guess_hertz(TRIM_CODES[0])):.4g}p {TRIM_STOP_NS}n")
    body.append(f"wrdata {TRIM_TANK_FILE} {' '.join(TANK_SAVES)}")

    # last nanosecond before the end or the stop
    body += ["let vi = v(i_p) - v(i_n)",
             "let trim_end = time[length(time) - 1]",
             f"let trim_from = trim_end - {(TRIM_STOP_NS - TRIM_START_NS) * 1e-9}",
             "print trim_end"]
    body += rise_measures("trim", TRIM_RATE_RISE, TRIM_RATE_PERIODS)
    window = "from=$&trim_from to=$&trim_end"
    body += ["meas tran trim_ahi_i max v(ahi_i)",
             "meas tran trim_ahi_q max v(ahi_q)",
             f"meas tran trim_vpk_i avg v(vpk_i) {window}",
             f"meas tran trim_vpk_q avg v(vpk_q) {window}",
             f"meas tran trim_vref avg v(vref) {window}",
             f"meas tran trim_idd avg i(vdd_dco) {window}",
             f"meas tran trim_max max v(i_p) {window}",
             f"meas tran trim_min min v(i_p) {window}",
             f"meas tran trim_qmax max v(q_p) {window}",
             f"meas tran trim_qmin min v(q_p) {window}"]
    body.append(".endc")
    return corner.deck(f"dco trim at tail {tail}", "\n".join(body), stdcells=True), TRIM_STOP_NS


def fourier_source(name, node, t, v, start, period):
    """A B source that repeats one period of a sampled waveform as its first harmonics."""
    grid = start + period * np.arange(REPLAY_POINTS) / REPLAY_POINTS
    spectrum = np.fft.rfft(np.interp(grid, t, v)) / REPLAY_POINTS
    omega = 2 * math.pi / period
    terms = [f"{spectrum[0].real:.8g}"]
    for k in range(1, REPLAY_HARMONICS + 1):
        terms.append(f"{2 * spectrum[k].real:+.8g}*cos({k * omega:.10g}*time)"
                     f"{-2 * spectrum[k].imag:+.8g}*sin({k * omega:.10g}*time)")
    return f"b{name} {node} 0 v=" + "".join(terms)


def hold_deck(corner, tail, tank_file):
    """A low trial's last tank cycle, repeated into the bias, detectors and comparators until the read.

    Each bias output goes into a diode, ib_dac into one of the tail DAC's input size, and the tank nodes
    are stiff enough that the detectors' load on them does not matter.
    """
    t, tank = sim.read_wrdata(tank_file, 4)
    rises = measure.crossings(t, tank[0] - tank[1], 0.0, "rise")
    if rises.size < 3:
        raise sim.SimError(f"{tank_file}: {rises.size} tank cycles, too few to replay")
    start, period = rises[-2], rises[-1] - rises[-2]

    lines = ["vdd vdd 0 {vdd}",
             "ven en_in 0 dc 0",
             "xinv_en en en_in vdd 0 sg13g2_inv_1",
             "xbias vdd 0 en ib_dac ib_div ib_dq ib_b0 ib_b1 ib_b2 ib_b3 ib_c0 ib_c1 vref cgm_bias",
             "xsink_ib_dac ib_dac ib_dac 0 0 sg13_lv_nmos w=0.5u l=1u m=8",
             "xw_vref vref 0 cparasitic c=20f"]
    lines += [f"xsink_{net} {net} {net} 0 0 sg13_lv_nmos w=2u l=1u"
              for net in ("ib_div", "ib_dq", "ib_b0", "ib_b1", "ib_b2", "ib_b3")]
    lines += [fourier_source(f"tank_{k}", node, t, v, start, period)
              for k, (node, v) in enumerate(zip(("i_p", "i_n", "q_p", "q_n"), tank))]
    lines += ["xpk_i i_p i_n vpk_i vdd 0 peak_det",
              "xpk_q q_p q_n vpk_q vdd 0 peak_det",
              "xcmp_i vpk_i vref ahi_i ib_c0 vdd 0 amp_cmp",
              "xcmp_q vpk_q vref ahi_q ib_c1 vdd 0 amp_cmp",
              ".options method=trap"]

    stop = TRIM_READ_NS + 0.5
    window = f"from={TRIM_READ_NS - 1}n to={TRIM_READ_NS}n"
    body = lines + [".control",
                    "save v(ahi_i) v(ahi_q) v(vpk_i) v(vpk_q) v(vref)",
                    f"tran {period * 1e12 / HOLD_STEPS_PER_CYCLE:.4g}p {stop}n",
                    f"meas tran hold_ahi_i find v(ahi_i) at={TRIM_READ_NS}n",
                    f"meas tran hold_ahi_q find v(ahi_q) at={TRIM_READ_NS}n",
                    f"meas tran hold_vpk_i avg v(vpk_i) {window}",
                    f"meas tran hold_vpk_q avg v(vpk_q) {window}",
                    f"meas tran hold_vref avg v(vref) {window}",
                    ".endc"]
    return corner.deck(f"dco trim read at tail {tail}", "\n".join(body), stdcells=True), stop


def coarse_deck(corner, tail, codes, title, trim_hertz):
    """Two runs a coarse code, with the fine code at 0 and at 511, in rising code order.

    Each code gets its own start. Codes stepped within one run read well away from their own runs, as
    the coarse switches keep state for tens of ns. The first code's runs stop at the estimate from the
    trim band, and every later run at its own margin past the last rise of the code below it. Each
    run prints its stop as tag_stop, and the returned span is the estimate.
    """
    body = opening(corner, TANK_SAVES, **TANK_ONLY)
    floor_ns = COARSE_WINDOW_NS + 0.5
    span = 0.0
    for index, code in enumerate(codes):
        stop = max(stop_ns(COARSE_FIRST_RISE + COARSE_PERIODS, band_estimate(trim_hertz, code)), floor_ns)
        for end, fine in (("lo", 0), ("hi", FINE_TOP)):
            tag = f"c{code}{end}"
            body += setting(corner, tail, code, fine)
            if index == 0:
                body += [f"let {tag}_stop = {stop}e-9", f"set {tag}_stop = $&{tag}_stop"]
            body.append(f"tran {step_ps(guess_hertz(code)):.4g}p ${tag}_stop")
            body += ["let vi = v(i_p) - v(i_n)", "let vq = v(q_p) - v(q_n)"]
            body += rise_measures(tag, COARSE_FIRST_RISE, COARSE_PERIODS)
            body += window_measures(tag, COARSE_WINDOW_NS)
            body.append(f"echo {tag}_stop = ${tag}_stop")

            # next code's stop, kept as a variable since destroy clears every vector
            if index + 1 < len(codes):
                after = f"c{codes[index + 1]}{end}_stop"
                body += [f"let {after} = {tag}_b * {COARSE_STOP_MARGIN}",
                         f"if {after} < {floor_ns}e-9", f"let {after} = {floor_ns}e-9", "end",
                         f"set {after} = $&{after}"]
            body.append("destroy all")
            span += stop
    body.append(".endc")
    return corner.deck(title, "\n".join(body), stdcells=True), span


def fine_deck(corner, tail, band, top_hertz, low_hertz, target_codes):
    """One run a fine code, all alike up to the code, so the start-up drift cancels in each step.

    A last, longer run checks the code for 4.000 GHz and takes the settled tank swing there.
    """
    body = opening(corner, TANK_SAVES, **TANK_ONLY)
    span = 0.0
    for code in FINE_STEPS:
        stop = stop_ns(FINE_FIRST_RISES[code] + FINE_PERIODS[code], low_hertz)
        body += setting(corner, tail, band, code)
        body.append(f"tran {step_ps(top_hertz):.4g}p {stop}n")
        body += ["let vi = v(i_p) - v(i_n)"]
        body += rise_measures(f"f{code}", FINE_FIRST_RISES[code], FINE_PERIODS[code])
        body.append("destroy all")
        span += stop

    coarse, fine = target_codes
    stop = DRIFT_WINDOW_NS[1] + 0.3
    body += setting(corner, tail, coarse, fine)
    body.append(f"tran {step_ps(guess_hertz(coarse)):.4g}p {stop}n")
    body += ["let vi = v(i_p) - v(i_n)", "let vq = v(q_p) - v(q_n)"]
    body += frequency_measures("target", SETTLED_START_NS, SETTLED_PERIODS)
    body += window_measures("target", SETTLED_START_NS, SETTLED_STOP_NS)
    body.append(f"wrdata {DRIFT_FILE} vi")
    body.append(".endc")
    span += stop
    return corner.deck("dco fine steps", "\n".join(body), stdcells=True), span


def startup_deck(corner, tail):
    """Lowest band from a small kick: the swing over time, then the settled swing."""
    body = opening(corner, TANK_SAVES, kick_ma=SMALL_KICK_MA, kick_ns=SMALL_KICK_NS, **TANK_ONLY)
    body += setting(corner, tail, 0, 0)
    body.append(f"tran {step_ps(guess_hertz(0), START_STEPS_PER_CYCLE):.4g}p {START_STOP_NS}n")
    body += ["let vi = v(i_p) - v(i_n)", "let vq = v(q_p) - v(q_n)"]
    for index, (begin, end) in enumerate(START_WINDOWS_NS):
        window = f"from={begin}n to={end}n"
        body += [f"meas tran start{index}_max max vi {window}", f"meas tran start{index}_min min vi {window}"]
    body += frequency_measures("start", START_STOP_NS - 3, 8)
    body += window_measures("start", START_STOP_NS - 3, START_STOP_NS)
    body.append(".endc")
    return corner.deck(f"dco start-up at tail {tail}", "\n".join(body), stdcells=True), START_STOP_NS


def open_loop_cells():
    """qdco_open: qdco with each core's cross-coupled gates taken out to pins.

    The loop gain is the tank's differential response to a differential drive at those gates, with
    the gates held at their tank's DC level so that the operating point stays that of the DCO.
    """
    core = (sim.ROOT / "spice" / "core.spice").read_text()
    qdco = (sim.ROOT / "spice" / "qdco.spice").read_text()
    edits = [(core, ".subckt core t_p t_n ct c_p c_n vbp vdd vss",
              ".subckt core_open t_p t_n ct c_p c_n vbp vdd vss gx_p gx_n"),
             (core, "xsw_p t_p t_n vss", "xsw_p t_p gx_n vss"),
             (core, "xsw_n t_n t_p vss", "xsw_n t_n gx_p vss"),
             (qdco, "f1 f0 vbp vdd vss\n", "f1 f0 vbp vdd vss gi_p gi_n gq_p gq_n\n"),
             (qdco, ".subckt qdco ", ".subckt qdco_open "),
             (qdco, "vbp vdd vss core\nxcore_q", "vbp vdd vss gi_p gi_n core_open\nxcore_q"),
             (qdco, "i_n i_p vbp vdd vss core\n", "i_n i_p vbp vdd vss gq_p gq_n core_open\n")]
    texts = {"core": core, "qdco": qdco}
    for text, old, new in edits:
        name = "core" if text is core else "qdco"
        if texts[name].count(old) != 1:
            raise sim.SimError(f"open-loop copy: '{old.strip()}' is not found exactly once in {name}")
        texts[name] = texts[name].replace(old, new)
    return texts["core"] + "\n" + texts["qdco"]


def loop_gain_deck(corner, tail):
    """AC loop gain of the two-core quadrature mode in the lowest band, every cross-coupled pair broken.

    A 1 H choke and a 1 F capacitor are the usual AC loop break: they hold each open gate at its
    own tank node's DC level and pass only the test signal. The I gates are driven at 0 degrees and
    the Q gates at -90 (Q lagging I), then at +90 for the other mode. Each mode's gain is the tanks'
    response projected back onto its own drive, read where its phase crosses zero.
    """
    deck = open_loop_cells() + "\n" + testbench(corner, kick_ma=0, dco="gi_p gi_n gq_p gq_n qdco_open")
    probe = []
    for gate, tank in (("gi_p", "i_p"), ("gi_n", "i_n"), ("gq_p", "q_p"), ("gq_n", "q_n")):
        probe.append(f"lchoke_{gate} {tank} {gate} 1")
        probe.append(f"cbreak_{gate} {gate} drive_{gate} 1")
    probe += ["vdrive_ip drive_gi_p 0 dc 0 ac 0.5 0", "vdrive_in drive_gi_n 0 dc 0 ac 0.5 180",
              "vdrive_qp drive_gq_p 0 dc 0 ac 0.5 -90", "vdrive_qn drive_gq_n 0 dc 0 ac 0.5 90"]
    body = [deck, "\n".join(probe), ".control"]
    body += setting(corner, tail, 0, 0)
    sweep = f"ac lin 801 {guess_hertz(0) * 0.7 / 1.06:.6g} {guess_hertz(0) * 1.25 / 1.06:.6g}"
    for mode, sign in (("lag", 1), ("lead", -1)):
        if mode == "lead":
            body += ["alter @vdrive_qp[acphase] = 90", "alter @vdrive_qn[acphase] = -90"]
        body += [sweep,
                 f"let mode = (v(i_p) - v(i_n) + {sign} * j(v(q_p) - v(q_n))) / 2",
                 "let mode_re = real(mode)",
                 "let mode_im = imag(mode)",
                 "let mode_mag = mag(mode)",
                 f"meas ac gain_{mode} find mode_re when mode_im=0 cross=1",
                 f"meas ac freq_{mode} when mode_im=0 cross=1",
                 f"meas ac peak_{mode} max mode_mag"]
    body.append(".endc")
    return corner.deck(f"dco loop gain at tail {tail}", "\n".join(body), stdcells=True), 0.0


# hierarchy, for the oxide check

def uncommented(line):
    """A netlist line without its inline comment (after ';', or after '$' that follows a blank)."""
    return re.split(r";|\s\$", line)[0].strip()


def read_subcircuits(paths):
    """Every .subckt in the files and what they include: name to (ports, instance lines)."""
    cells, seen = {}, set()

    def read(path):
        path = Path(path).resolve()
        if path in seen or not path.exists():
            return
        seen.add(path)
        text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
        current = None
        for raw in text.splitlines():
            line = uncommented(raw)
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".include":
                read(path.parent / words[1].strip("'\""))
            elif head == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word]
                # A cell defined twice (the netlist carries copies of kit cells) keeps its last body.
                current = []
                cells[words[1].lower()] = (ports, current)
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                current.append([word.lower() for word in words if "=" not in word])

    for path in paths:
        read(path)
    return cells


KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_PASSIVES = ("cap_cmim", "cparasitic", "rhigh", "rppd", "rsil")


def instance_lines(text):
    """The X lines of a netlist's top level, as lower-case words without parameters."""
    found, depth = [], 0
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        line = uncommented(raw)
        if not line or line.startswith("*"):
            continue
        head = line.split()[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif head == ".control":
            break
        elif depth == 0 and head.startswith("x"):
            found.append([word.lower() for word in line.split() if "=" not in word])
    return found


def mos_devices(cells, instances, nets, prefix):
    """(path, (drain, gate, source, bulk)) of every kit MOS in a list of instances and below them.

    A subcircuit that is neither read nor a kit passive fails, so no device goes uncounted.
    """
    found = []
    for words in instances:
        name, connections, model = words[0], words[1:-1], words[-1]
        path = f"{prefix}.{name}" if prefix else name

        def net(node):
            if node in ("0", "gnd"):
                return "0"
            return nets.get(node, f"{prefix}.{node}" if prefix else node)

        if model in KIT_MOS:
            found.append((path, tuple(net(node) for node in connections[:4])))
        elif model in cells:
            inner = dict(zip(cells[model][0], (net(node) for node in connections)))
            found += mos_devices(cells, cells[model][1], inner, path)
        elif model not in KIT_PASSIVES:
            raise sim.SimError(f"{path}: subcircuit {model} is not read, so its devices would be missed")
    return found


def mos_terminals(cells, cell, nets, prefix):
    """(drain, gate, source, bulk) node names of every kit MOS under one instance."""
    return [terminals for _, terminals in mos_devices(cells, cells[cell][1], nets, prefix)]


def oxide_deck(corner, tail):
    """Top band at the given tail code: every gate-to-terminal voltage of every thin-oxide device.

    The walk covers the whole bench (oscillator, bias, DAC, detectors, comparators, divider,
    buffers, samplers and the kit cells that drive the codes). Alternate fine bits are set, so
    varactors with their bit high (channel at vdd, gate at the tank trough) and low (channel at
    ground, gate at the tank peak) are both seen.
    """
    cells = read_subcircuits([sim.ROOT / "spice" / "qdco.spice", corner.netlist, sim.STDCELLS])
    bench = testbench(corner)
    devices = mos_devices(cells, instance_lines(bench), {}, "")
    inside = sum(path.startswith("xdco.") for path, _ in devices)
    if inside < 20 or len(devices) - inside < 100:
        raise sim.SimError(f"only {len(devices)} devices found in the bench, {inside} of them in the DCO")

    pairs = {}
    for path, (drain, gate, source, bulk) in devices:
        for other in (drain, source, bulk):
            if other != gate:
                pairs.setdefault((gate, other), path)
    pairs = sorted(pairs.items())

    def volts(node):
        return "0" if node == "0" else f"v({node})"

    saves = sorted({f"v({node})" for (gate, other), _ in pairs for node in (gate, other) if node != "0"})
    body = opening(corner, saves)
    body += setting(corner, tail, COARSE_CODES[-1], OXIDE_FINE)
    body.append(f"tran {step_ps(guess_hertz(COARSE_CODES[-1])):.4g}p {OXIDE_STOP_NS}n")
    for index, ((gate, other), _) in enumerate(pairs):
        body.append(f"let ox{index} = abs({volts(gate)} - {volts(other)})")
        body.append(f"meas tran oxide{index} max ox{index} from={OXIDE_START_NS}n to={OXIDE_STOP_NS}n")
    body += [f"meas tran oxide_max max v(i_p) from={OXIDE_START_NS}n to={OXIDE_STOP_NS}n",
             f"meas tran oxide_min min v(i_p) from={OXIDE_START_NS}n to={OXIDE_STOP_NS}n"]
    body.append(".endc")
    return corner.deck("dco oxide", "\n".join(body), stdcells=True), OXIDE_STOP_NS, pairs, len(devices)


def trim_search(corner, run):
    """The sequencer's search: from mid code, clear each trial bit whose run sets either comparator.

    It ends on the largest code for which neither output is high, if the swing rises with code.
    """
    code, trials = TRIM_START_CODE, []
    for bit in range(3, -1, -1):
        deck, span = trim_deck(corner, code)
        values = sim.measures(run(f"trim{code}", deck, span))
        high = max(values["trim_ahi_i"], values["trim_ahi_q"]) > corner.vdd / 2
        if not high:
            deck, span = hold_deck(corner, code, corner.folder / f"trim{code}" / TRIM_TANK_FILE)
            values.update(sim.measures(run(f"hold{code}", deck, span)))
            high = max(values["hold_ahi_i"], values["hold_ahi_q"]) > corner.vdd / 2
        trials.append((code, high, values))
        if high:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code, trials


def cpu_seconds():
    """CPU time of the bench and of every ngspice run it has waited for."""
    now = os.times()
    return now.user + now.system + now.children_user + now.children_system


def main():
    corner = sim.Corner()
    # same equations with no mismatch, and fewer devices in every run
    corner.fold_parallel()
    clock = time.monotonic()
    simulated = {}

    def run(name, deck, span):
        simulated[name] = span
        return corner.run(name, deck)

    # trim, then every other run at the code it selects
    tail, trials = trim_search(corner, run)
    trim_cpu = cpu_seconds()
    # An offset in either comparator can move the search one code either way, so the oxide runs one
    # code above the trimmed code and the start-up one code below it.
    tail_top = min(tail + 1, TAIL_TOP)
    tail_low = max(tail - 1, 0)
    trim_hertz = trials[-1][2]["trim_hz"]
    for code, _, values in trials:
        simulated[f"trim{code}"] = values["trim_end"] * 1e9

    # coarse sweep in two halves, oxide, start-up and loop gain behind them
    halves = [list(COARSE_CODES)[:17], list(COARSE_CODES)[17:]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = []
        for index, codes in enumerate(halves):
            deck, span = coarse_deck(corner, tail, codes, f"dco coarse {index}", trim_hertz)
            jobs.append(pool.submit(run, f"coarse{index}", deck, span))
        deck, span, pairs, device_count = oxide_deck(corner, tail_top)
        oxide_job = pool.submit(run, "oxide", deck, span)
        deck, span = startup_deck(corner, tail_low)
        start_job = pool.submit(run, "startup", deck, span)
        deck, span = loop_gain_deck(corner, tail_low)
        gain_job = pool.submit(run, "loop_gain", deck, span)
        values = {}
        for index, job in enumerate(jobs):
            values.update(sim.measures(job.result()))
            simulated[f"coarse{index}"] = sum(values[f"c{code}{end}_stop"] for code in halves[index]
                                              for end in ("lo", "hi")) * 1e9

        low, high, swing = {}, {}, {}
        for code in COARSE_CODES:
            for end, table in (("lo", low), ("hi", high)):
                tag = f"c{code}{end}"
                table[code] = values[f"{tag}_hz"]
                if table[code] > guess_hertz(code):
                    raise sim.SimError(f"coarse {code} runs at {table[code] / 1e9:.4f} GHz, "
                                       "above the guess that sets 50 steps a cycle")
                period = 1 / table[code]
                lag = (values[f"{tag}_lag"] / period * 360) % 360
                if not 45 < lag < 135:
                    raise sim.SimError(f"coarse {code}: Q is {lag:.0f} degrees behind I, not near 90")
            swing[code] = sum((values[f"c{code}{end}_max"] - values[f"c{code}{end}_min"]) / 2
                              for end in ("lo", "hi")) / 2

        # The fine bank gets steps measured in the band above the largest coarse step.
        steps = {code: max(low[code + 1] - low[code], high[code + 1] - high[code])
                 for code in list(COARSE_CODES)[:-1]}
        band = max(steps, key=steps.get) + 1

        # codes for 4.000 GHz, the fine code interpolated across its band
        target = 4.0e9
        inside = [code for code in COARSE_CODES if low[code] <= target <= high[code]]
        if not inside:
            raise sim.SimError("no band reaches 4.000 GHz")
        coarse = min(inside, key=lambda code: abs(target - (low[code] + high[code]) / 2))
        fine = round(FINE_TOP * (target - low[coarse]) / (high[coarse] - low[coarse]))

        deck, span = fine_deck(corner, tail, band, high[band], low[band], (coarse, fine))
        fine_job = pool.submit(run, "fine", deck, span)
        fine_values = sim.measures(fine_job.result())
        oxide_values = sim.measures(oxide_job.result())
        start_values = sim.measures(start_job.result())
        gain_log = gain_job.result()
        gain_values = sim.measures(gain_log)
        if not gain_values["gain_lag"] > 0:
            raise sim.SimError(f"the lagging mode's phase crosses zero at a gain of {gain_values['gain_lag']:.3f}")

    # figures
    fine_hertz = {code: fine_values[f"f{code}_hz"] for code in FINE_STEPS}
    fine_steps = [fine_hertz[b] - fine_hertz[a] for a, b in zip(FINE_STEPS[::2], FINE_STEPS[1::2])]
    mean_lsb = [(high[code] - low[code]) / FINE_TOP for code in COARSE_CODES]
    overlap = min(high[code] - low[code + 1] for code in list(COARSE_CODES)[:-1])
    span_ratio = min((high[code] - low[code]) / max(steps.get(code - 1, 0), steps.get(code, 0))
                     for code in COARSE_CODES)
    oxide = [oxide_values[f"oxide{index}"] for index in range(len(pairs))]
    target_lag = (fine_values["target_lag"] * fine_values["target_hz"] * 360) % 360
    if not 45 < target_lag < 135:
        raise sim.SimError(f"at the 4 GHz codes Q is {target_lag:.0f} degrees behind I, not near 90")
    start_swing = [(start_values[f"start{index}_max"] - start_values[f"start{index}_min"]) / 4
                   for index in range(len(START_WINDOWS_NS))]
    started = start_swing[-1] > 0.1 and start_swing[-1] > 5 * start_swing[0]
    fine_4g = (high[coarse] - low[coarse]) / FINE_TOP
    t, (tank,) = sim.read_wrdata(corner.folder / "fine" / DRIFT_FILE, 1)
    _, drift = measure.window_frequency(t, tank, 0.0, DRIFT_WINDOW_NS[0] * 1e-9, DRIFT_WINDOW_NS[1] * 1e-9)

    figures = {
        "fmin_ghz": min(low.values()) / 1e9,
        "fmax_ghz": max(high.values()) / 1e9,
        "overlap_min_mhz": overlap / 1e6,
        "fine_step_max_khz": max(fine_steps + mean_lsb) / 1e3,
        "fine_span_steps": span_ratio,
        "vox_max_v": max(oxide),
        "tail_code": tail,
        "oxide_tail_code": tail_top,
        "f_4g_coarse": coarse,
        "f_4g_fine": fine,
        "kf_4g_khz": fine_4g / 1e3,
        "tank_amp_v": (fine_values["target_max"] - fine_values["target_min"]) / 2,
        "start_tail_code": tail_low,
        "start_amp_v": start_swing[-1],
        "loop_gain": gain_values["gain_lag"],
        "start_drift_lsb": drift / fine_4g,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    print(f"cpu_trim_min = {trim_cpu / 60:.2f}")
    if not started:
        raise sim.SimError(f"no start-up at tail {tail_low} in the lowest band: swing {start_swing}")

    # log
    log = sys.stderr
    cycle_steps = [1e12 / (step_ps(guess_hertz(code)) * table[code])
                   for table in (low, high) for code in COARSE_CODES]
    print(f"corner {corner.name}, coarse runs at {min(cycle_steps):.1f} to {max(cycle_steps):.1f} steps a cycle, "
          f"trim run at {trim_hertz / 1e9:.4f} GHz", file=log)
    print("trim at coarse {} fine {}: ".format(*TRIM_CODES) + ", ".join(
        f"code {code} swing {(v['trim_max'] - v['trim_min']) / 2:.3f} V vpk {v['trim_vpk_i']:.3f}/"
        f"{v['trim_vpk_q']:.3f} vref {v['trim_vref']:.3f} {'high' if high else 'low'} "
        f"at {v['trim_end'] * 1e9:.1f} ns core {-v['trim_idd'] * 1e3:.2f} mA"
        + (f", vpk - vref {(v['hold_vpk_i'] - v['hold_vref']) * 1e3:.1f}/{(v['hold_vpk_q'] - v['hold_vref']) * 1e3:.1f}"
           f" mV at {TRIM_READ_NS:.0f} ns" if "hold_vref" in v else "") for code, high, v in trials)
          + f", ends on {tail}", file=log)
    tried = {code: values for code, _, values in trials}
    for code in sorted(tried):
        if code + 1 in tried:
            lower, upper = tried[code], tried[code + 1]
            swing_step = ((upper["trim_max"] - upper["trim_min"]) - (lower["trim_max"] - lower["trim_min"])) / 2
            vpk_step = upper["trim_vpk_i"] - lower["trim_vpk_i"]
            print(f"one code step at {code}: swing +{swing_step * 1e3:.1f} mV, vpk +{vpk_step * 1e3:.1f} mV",
                  file=log)
    print("code  f(fine 0) GHz  f(fine 511) GHz  step MHz  overlap MHz  early swing V", file=log)
    for code in COARSE_CODES:
        step = steps.get(code, math.nan) / 1e6
        lap = (high[code] - low[code + 1]) / 1e6 if code + 1 in low else math.nan
        print(f"{code:4d}  {low[code] / 1e9:13.4f}  {high[code] / 1e9:15.4f}  {step:8.2f}  {lap:11.2f}"
              f"  {swing[code]:13.3f}", file=log)
    print(f"fine steps in band {band}: " + ", ".join(
        f"{a}->{b} {(fine_hertz[b] - fine_hertz[a]) / 1e3:.1f} kHz"
        for a, b in zip(FINE_STEPS[::2], FINE_STEPS[1::2])), file=log)
    print(f"codes {coarse}/{fine} run at {fine_values['target_hz'] / 1e9:.5f} GHz, "
          f"Q {target_lag:.1f} degrees behind I, mean fine LSB in band {coarse} {fine_4g / 1e3:.1f} kHz", file=log)
    worst = max(range(len(pairs)), key=lambda index: oxide[index])
    (gate, other), device = pairs[worst]
    print(f"oxide at tail {tail_top} over {device_count} devices: {oxide[worst]:.3f} V on {device} "
          f"between {gate} and {other}, swing "
          f"{(oxide_values['oxide_max'] - oxide_values['oxide_min']) / 2:.3f} V", file=log)
    print(f"start-up at tail {tail_low}, coarse 0, fine 0, from a {SMALL_KICK_MA * 1e3:.0f} uA kick: "
          "swing " + ", ".join(f"{value:.4f} V at {end:.0f} ns" for value, (_, end)
                               in zip(start_swing, START_WINDOWS_NS))
          + f", then {start_values['start_hz'] / 1e9:.4f} GHz at {START_STEPS_PER_CYCLE} steps a cycle", file=log)
    print(f"quadrature loop gain at tail {tail_low}, coarse 0, fine 0: Q lagging {gain_values['gain_lag']:.3f} "
          f"at {gain_values['freq_lag'] / 1e9:.4f} GHz (peak {gain_values['peak_lag']:.3f}), Q leading "
          f"{gain_values['gain_lead']:.3f} at {gain_values['freq_lead'] / 1e9:.4f} GHz "
          f"(peak {gain_values['peak_lead']:.3f})", file=log)
    print(f"simulated {sum(simulated.values()) / 1e3:.3f} us in {time.monotonic() - clock:.0f} s wall", file=log)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, measure.MeasureError, KeyError, ZeroDivisionError, ValueError) as error:
        print(f"dco bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
