#!/usr/bin/env python3
"""I/Q bench: phase error of the four lane clocks, DCO started from rest with this sample's mismatch."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from aitq import measure, sim
from aitq.codes import bits

F_NOMINAL = 4.0e9
FINE_CODE = 256

# Tail code that the amplitude trim ends on at each corner: the sequencer's 4-bit search from mid
# code at coarse 16 and fine 256, run once on this deck with nominal models. Mismatch can move a
# sample's own trim by a code. On the bottom-tailed core, four codes either way moved the error of
# tt sample 2 by up to 0.8 degree.
TAIL_CODES = {"tt": 4, "ss": 7, "ff": 2, "sf": 4, "fs": 4}

# Band nearest 4.000 GHz at mid fine code. The bench checks the frequency it ran at against this table.
COARSE_CODES = {"tt": 17, "ss": 22, "ff": 10, "sf": 17, "fs": 17}
F_TOLERANCE = 0.02

# Longest settling, in cycles. Kicked the wrong way the tanks reverse within about 20 cycles, and
# at ff the phases then ring for some 50 cycles more (ff sample 1 still moved 0.12 degree between
# the window's halves after 60). A run still moving at the end fails.
SETTLE_CYCLES = 48
SETTLE_CYCLES_WRONG_KICK = 80
MEASURE_CYCLES = 8
# One transient keeps one maximum step, so the window runs at the settling step too. At tt samples
# 1 to 4, 40 steps a cycle gave the phases of 100 within 0.01 degree. On the third buffer, read over
# the same window and in the same start state, 25 steps kept every phase of the 20 tt samples and ff
# samples 1 and 2 within 0.013 degree of 40. A time point at 25 takes 3.9 Newton iterations against
# 3.1 at 40, so a cycle costs about 30 % less. When a detector and three dummies still loaded the
# buffers, the change of step left one of them in its other state on tt samples 1 and 11, which moved
# Qb by 0.12 and Ib by 0.09 degree. An older buffer failed the drift check at ff at 25 steps.
STEPS_PER_CYCLE = 25

# largest change of any phase between the two halves of the window, for a settled run
DRIFT_LIMIT_DEG = 0.1

# Settled once two successive measuring windows agree within SETTLE_LIMIT_DEG, checked every
# CHECK_CYCLES. At 0.1 degree, tt and ff samples 1 to 4 kicked the right way stopped after 30 to
# 52 cycles but read up to 0.2 degree off a window over cycles 76 to 100. At 0.05 they stopped
# after 30 to 54, and their phase errors were as close to that reading as after 48 fixed cycles.
SETTLE_LIMIT_DEG = 0.05
CHECK_CYCLES = 2

# Kick: a decaying 4 GHz burst into each tank, Q's a quarter cycle behind I's for the right sequence.
# For the wrong one Q's burst leads by an eighth of a cycle, which starts the Q-leading mode at 2.4
# times the amplitude of the Q-lagging one. A burst a quarter cycle ahead held the wrong sequence for
# some 70 cycles at ff, against 20 for this one. A core with its coupling lag cut to a few degrees
# still held the wrong sequence from this kick.
KICK_MA = 3.0
KICK_DECAY_NS = 0.4

# Seeds 1, 8 and 15 of each corner are kicked toward the wrong sequence to show the start direction,
# and every other sample the right way. At tt and ff the wrong-kicked samples ran 62 to 76 cycles,
# the others 30 to 54. The start leaves the divider pair in one of two states, and with the buffer-side
# detectors of an earlier deck turning a kick moved tt samples 3, 5, 7 and 8 by up to 0.3 degree, so
# the choice of seeds must stay fixed.
WRONG_KICK_EVERY = 7
WRONG_KICK_FIRST = 1

# Solver settings
# The operating point's direct Newton attempt failed at tt and ff and went on to gmin stepping,
# so noopiter starts there and saves about 100 of its 230 iterations. KLU halves the factor time. At
# vntol 10 uV and abstol 100 pA a time point takes 3.1 iterations instead of 3.3. Together they moved
# no phase of tt sample 2 or ff sample 2 by more than 0.0003 degree.
OPTIONS = ".options method=trap klu noopiter vntol=1e-5 abstol=1e-10"

SAVED = ("v(clk_i)", "v(clk_q)", "v(clk_ib)", "v(clk_qb)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(qlag)")
PIECE_DONE = "@@iq-piece-done"


def code_pins(value, width):
    """A static code as rail names, most significant bit first."""
    return " ".join("vdd" if bit else "0" for bit in reversed(bits(value, width)))


def testbench(coarse, tail, q_leads):
    qdco = sim.ROOT / "spice" / "qdco.spice"
    q_phase = 45 if q_leads else -90
    return f"""
.include "{qdco}"
vdd vdd 0 {{vdd}}

* bias and tails
xbias vdd 0 vdd ib_dac ib_div ib_dq ib_b0 ib_b1 ib_b2 ib_b3 ib_c0 ib_c1 vref cgm_bias
xdac vdd 0 vdd ib_dac {code_pins(tail, 4)} vbp tail_dac

* oscillator
xdco i_p i_n q_p q_n {code_pins(coarse, 5)} {code_pins(FINE_CODE, 9)} vbp vdd 0 qdco

* amplitude detection
xpk_i i_p i_n vpk_i vdd 0 peak_det
xpk_q q_p q_n vpk_q vdd 0 peak_det
xcmp_i vpk_i vref ahi_i ib_c0 vdd 0 amp_cmp
xcmp_q vpk_q vref ahi_q ib_c1 vdd 0 amp_cmp

* divider and its dummy
* div16_tspc is left off ck2. With it in, tt sample 2 moved no phase by 0.001 degree and ran 70 % longer.
xdiv2 i_p i_n ck2 ib_div vdd 0 div2_cml
xdiv2_dummy q_p q_n ck2_dummy ib_dq vdd 0 div2_cml

* sequence detector and its mirror on the tanks
xqlag i_p i_n q_p q_n qlag vdd vdd 0 seqdet
xqdum q_p q_n i_p i_n qdum vdd vdd 0 seqdet

* clock buffers, Ib and Qb with swapped inputs
xbuf_i i_p i_n clk_i ib_b0 vdd 0 clkbuf
xbuf_q q_p q_n clk_q ib_b1 vdd 0 clkbuf
xbuf_ib i_n i_p clk_ib ib_b2 vdd 0 clkbuf
xbuf_qb q_n q_p clk_qb ib_b3 vdd 0 clkbuf

* lane samplers
{samplers()}

* wire loads as in the PLL
xw_clk_i clk_i 0 cparasitic c=80f
xw_clk_q clk_q 0 cparasitic c=80f
xw_clk_ib clk_ib 0 cparasitic c=80f
xw_clk_qb clk_qb 0 cparasitic c=80f
xw_ck2 ck2 0 cparasitic c=10f
xw_qlag qlag 0 cparasitic c=5f
xw_vref vref 0 cparasitic c=20f

* start-up kick
ikick_i i_n i_p sin(0 {KICK_MA}m {F_NOMINAL:g} 0 {1 / (KICK_DECAY_NS * 1e-9):g} 0)
ikick_q q_n q_p sin(0 {KICK_MA}m {F_NOMINAL:g} 0 {1 / (KICK_DECAY_NS * 1e-9):g} {q_phase})
{OPTIONS}
"""


def samplers():
    lines = []
    for phase in ("i", "q", "ib", "qb"):
        lines += [f"xs_{phase}{lane} clk_{phase} vdd 0 sampler" for lane in range(4)]
    return "\n".join(lines)


def kicked_wrong(seed):
    """Whether this seed is kicked toward the Q-leading sequence."""
    return seed is not None and seed % WRONG_KICK_EVERY == WRONG_KICK_FIRST


class Transient:
    """One ngspice transient in pipe mode, halted after a count of time points so that the bench can read it.

    `stop after` counts the points from the start and sets no breakpoint, so the halted and resumed
    run keeps the steps of an uninterrupted one. A `stop when time > t` would cut the step at t and
    restart it at a tenth, which moved a wrong-kicked tt sample by 0.07 degree. Each piece ends with
    an echoed marker, which ngspice prints only once the piece's waveforms are written. Note that
    ngspice logs the first halt as "Too many iterations without convergence", although the run goes
    on exactly as an uninterrupted one.
    """

    def __init__(self, folder, deck, step_ps, stop_ns, saved=SAVED, data="iq.txt"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "iq.sp").write_text(deck)
        self.tran = f"tran {step_ps:.6g}p {stop_ns:.6g}n 0 {step_ps:.6g}p"
        self.saved = " ".join(saved)
        self.columns = len(saved)
        self.data = data
        self.stop_ns = stop_ns
        self.started = False
        self.log = []
        self.process = subprocess.Popen(["ngspice", "-p", "iq.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def _send(self, commands):
        for command in commands + [f"echo {PIECE_DONE}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise sim.SimError(f"ngspice ended before the piece was done; see {self.folder}/iq.log")
            if line.strip() == PIECE_DONE:
                break
            lines.append(line)
        text = re.sub(r"(?m)^ngspice \d+ -> ", "", "".join(lines))
        self.log.append(text)
        bad = [match.group(0) for match in sim._ERROR.finditer(text)]
        if bad:
            self.close()
            raise sim.SimError(f"ngspice failed: {bad[:3]}; see {self.folder}/iq.log")

    def run_to(self, points=None):
        """Go on until the run holds points time points, or to its end, and return what was saved."""
        commands = ["delete all"]
        if points is not None:
            commands.append(f"stop after {points}")
        if self.started:
            commands.append("resume")
        else:
            commands += [f"save {self.saved}", self.tran]
            self.started = True
        commands.append(f"wrdata {self.data} {self.saved}")
        self._send(commands)
        t, signals = sim.read_wrdata(self.folder / self.data, self.columns)
        finished = t[-1] >= self.stop_ns * 1e-9 * (1 - 1e-9)
        if not finished and (points is None or t.size < points):
            raise sim.SimError(f"the transient stopped at {t[-1] * 1e9:.4f} ns after {t.size} points")
        return t, signals, finished

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            rest = self.process.stdout.read()
            self.log.append(re.sub(r"(?m)^ngspice \d+ -> ", "", rest))
            self.process.wait()
        (self.folder / "iq.log").write_text("".join(self.log))
        return self.process.returncode


def window(t, signals, start, stop):
    part = (t >= start) & (t <= stop)
    return t[part], [v[part] for v in signals]


def window_change(t, clocks, level, end, period):
    """Largest change of any phase between the two measuring windows that end at end seconds."""
    span = MEASURE_CYCLES * period
    readings = []
    for start in (end - 2 * span, end - span):
        part_t, parts = window(t, clocks, start, start + span)
        readings.append(measure.iq_phase_error(part_t, *parts, level, cycles=MEASURE_CYCLES - 2)[1])
    return max(abs(late - early) for early, late in zip(*readings))


def halves_drift(t, clocks, level):
    """Largest change of any phase between the two halves of a measuring window."""
    middle = t[0] + (t[-1] - t[0]) / 2
    halves = [measure.iq_phase_error(t[part], *(v[part] for v in clocks), level,
                                     cycles=MEASURE_CYCLES // 2 - 2)[1]
              for part in (t <= middle, t >= middle)]
    return max(abs(late - early) for early, late in zip(*halves))


def q_led_cycles(t, i_tank, q_tank):
    """I cycles in which the Q tank's rising zero crossing fell in the second half, so Q led I."""
    i_edges = measure.crossings(t, i_tank, 0.0, "rise")
    q_edges = measure.crossings(t, q_tank, 0.0, "rise")
    if i_edges.size < 2 or q_edges.size < 1:
        raise measure.MeasureError("the tanks have too few rising crossings to compare")
    inside = q_edges[(q_edges >= i_edges[0]) & (q_edges < i_edges[-1])]
    cycle = np.searchsorted(i_edges, inside, side="right") - 1
    turns = (inside - i_edges[cycle]) / (i_edges[cycle + 1] - i_edges[cycle])
    return int(np.unique(cycle[turns > 0.5]).size)


def cpu_seconds():
    now = os.times()
    return now.user + now.system + now.children_user + now.children_system


def main():
    cpu_before = cpu_seconds()
    corner = sim.Corner()
    coarse = COARSE_CODES.get(corner.name)
    tail = TAIL_CODES.get(corner.name)

    # The range crossings pass the band and trim that the dco bench chose at the same corner, as the
    # parameters iq_coarse and iq_tail, because the tables above hold only the sign-off corners.
    if os.environ.get("SIGNOFF_IQ_COARSE") and os.environ.get("SIGNOFF_IQ_TAIL"):
        coarse = round(float(os.environ["SIGNOFF_IQ_COARSE"]))
        tail = round(float(os.environ["SIGNOFF_IQ_TAIL"]))
    if coarse is None or tail is None:
        raise sim.SimError(f"no band or tail code is set for corner {corner.name}")
    seed = corner.seed or 0
    q_leads = kicked_wrong(corner.seed)

    # run in pieces until two successive windows agree
    most_cycles = (SETTLE_CYCLES_WRONG_KICK if q_leads else SETTLE_CYCLES) + MEASURE_CYCLES
    period = 1 / F_NOMINAL
    step_ps = period * 1e12 / STEPS_PER_CYCLE
    level = corner.vdd / 2
    deck = corner.deck(f"iq {corner.name} sample {seed}", testbench(coarse, tail, q_leads))
    transient = Transient(corner.folder / "iq", deck, step_ps, most_cycles * period * 1e9)
    most_points = most_cycles * STEPS_PER_CYCLE
    try:
        points = 2 * MEASURE_CYCLES * STEPS_PER_CYCLE
        while True:
            t, signals, finished = transient.run_to(points if points < most_points else None)
            if finished:
                break
            try:
                change = window_change(t, signals[:4], level, t[-1], period)
                last_t, last_clocks = window(t, signals[:4], t[-1] - MEASURE_CYCLES * period, t[-1])
                if change < SETTLE_LIMIT_DEG and halves_drift(last_t, last_clocks, level) <= DRIFT_LIMIT_DEG:
                    break
            except measure.MeasureError:
                pass
            points += CHECK_CYCLES * STEPS_PER_CYCLE
    finally:
        status = transient.close()
    if status != 0:
        raise sim.SimError(f"ngspice exited with {status}; see {transient.folder}/iq.log")
    settle_s = t[-1] - MEASURE_CYCLES * period
    settle_cycles = round(settle_s / period)

    all_t, all_signals = t, signals
    t, signals = window(t, signals, settle_s, t[-1])
    clocks = signals[:4]
    i_p, i_n, q_p, q_n, qlag = signals[4:]
    tanks = [i_p - i_n, q_p - q_n, i_n - i_p, q_n - q_p]

    # whole window, then each half for the drift
    error, phases = measure.iq_phase_error(t, *clocks, level, cycles=MEASURE_CYCLES - 2)
    tank_error, tank_phases = measure.iq_phase_error(t, *tanks, 0.0, cycles=MEASURE_CYCLES - 2)
    drift = halves_drift(t, clocks, level)
    if drift > DRIFT_LIMIT_DEG:
        raise sim.SimError(f"phases still move by {drift:.3f} degrees between the halves of the window "
                           f"after {settle_cycles} cycles")

    # A wrong kick that never made Q lead would not show the start direction.
    led = q_led_cycles(all_t, all_signals[4] - all_signals[5], all_signals[6] - all_signals[7])
    if q_leads and led == 0:
        raise sim.SimError("the kick toward the wrong sequence never made Q lead I")

    # The wrong sequence runs some 5 % low, so the band is checked only when Q lags. A run held in
    # the wrong sequence reads near 180 degrees and fails the row on its own figure.
    hertz = measure.frequency(t, clocks[0], level, skip=0)
    q_lags = abs(tank_phases[1] - 90) < 90
    if q_lags and abs(hertz / F_NOMINAL - 1) > F_TOLERANCE:
        raise sim.SimError(f"coarse {coarse} runs at {hertz / 1e9:.4f} GHz, outside "
                           f"{F_TOLERANCE:.0%} of {F_NOMINAL / 1e9:.3f} GHz")
    swing = max(float(np.ptp(tank)) / 4 for tank in tanks[:2])
    cpu = cpu_seconds() - cpu_before

    print(f"phase_err_deg = {error:.4f}")
    print(f"q_deg = {phases[1]:.4f}")
    print(f"ib_deg = {phases[2]:.4f}")
    print(f"qb_deg = {phases[3]:.4f}")
    print(f"tank_err_deg = {tank_error:.4f}")
    print(f"tank_q_deg = {tank_phases[1]:.4f}")
    print(f"drift_deg = {drift:.4f}")
    print(f"f_ghz = {hertz / 1e9:.5f}")
    print(f"tank_amp_v = {swing:.4f}")
    print(f"qlag_low_v = {float(np.min(qlag)):.4f}")
    print(f"qlag_high_v = {float(np.max(qlag)):.4f}")
    print(f"kicked_q_leading = {int(q_leads)}")
    print(f"q_led_cycles = {led}")
    print(f"settle_cycles = {settle_cycles}")
    print(f"steps_per_cycle = {STEPS_PER_CYCLE}")
    print(f"cpu_min = {cpu / 60:.3f}")
    print(f"# corner {corner.name} sample {seed}: coarse {coarse}, fine {FINE_CODE}, tail {tail}, "
          f"{settle_cycles} cycles to settle of at most {most_cycles - MEASURE_CYCLES}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, measure.MeasureError) as error:
        print(f"iq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
