#!/usr/bin/env python3
"""I/Q bench: phase error of the four lane clocks, DCO started from rest with this sample's mismatch."""

import os
import resource
import sys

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

# Settling, in cycles. Kicked the wrong way the tanks reverse within about 20 cycles, and at ff
# the phases then ring for some 50 cycles more (ff sample 1 still moved 0.12 degree between the
# window's halves after 60). Started after 32 and 50 cycles, tt samples 1 to 4 read up to 0.05
# degree off.
SETTLE_CYCLES = 48
SETTLE_CYCLES_WRONG_KICK = 80
MEASURE_CYCLES = 8
# One transient keeps one maximum step, so the window runs at the settling step too. At tt samples
# 1 to 4, 40 steps a cycle gave the phases of 100 within 0.01 degree. At 25 they held within 0.05
# degree at tt, but both ff samples tried failed the drift check.
STEPS_PER_CYCLE = 40

# largest change of any phase between the two halves of the window, for a settled run
DRIFT_LIMIT_DEG = 0.1

# Kick: a decaying 4 GHz burst into each tank, Q's a quarter cycle behind I's for the right sequence.
# For the wrong one Q's burst leads by an eighth of a cycle, which starts the Q-leading mode at 2.4
# times the amplitude of the Q-lagging one. A burst a quarter cycle ahead held the wrong sequence for
# some 70 cycles at ff, against 20 for this one. A core with its coupling lag cut to a few degrees
# still held the wrong sequence from this kick.
KICK_MA = 3.0
KICK_DECAY_NS = 0.4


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
xdac vdd 0 ib_dac {code_pins(tail, 4)} vbp tail_dac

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

* sequence detector and its dummies on the buffers
xqlag clk_i clk_qb qlag vdd 0 bbpd
xqdum1 clk_q clk_i qdum1 vdd 0 bbpd
xqdum2 clk_ib clk_q qdum2 vdd 0 bbpd
xqdum3 clk_qb clk_ib qdum3 vdd 0 bbpd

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
.options method=trap
"""


def samplers():
    lines = []
    for phase in ("i", "q", "ib", "qb"):
        lines += [f"xs_{phase}{lane} clk_{phase} vdd 0 sampler" for lane in range(4)]
    return "\n".join(lines)


def main():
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
    q_leads = seed % 2 == 1

    settle_cycles = SETTLE_CYCLES_WRONG_KICK if q_leads else SETTLE_CYCLES
    period_ps = 1e12 / F_NOMINAL
    step_ps = period_ps / STEPS_PER_CYCLE
    settle_ns = settle_cycles * period_ps * 1e-3
    stop_ns = settle_ns + MEASURE_CYCLES * period_ps * 1e-3
    saved = "v(clk_i) v(clk_q) v(clk_ib) v(clk_qb) v(i_p) v(i_n) v(q_p) v(q_n)"
    body = "\n".join([testbench(coarse, tail, q_leads), ".control", f"save {saved}",
                      f"tran {step_ps:.4g}p {stop_ns:.4f}n 0 {step_ps:.4g}p",
                      f"wrdata iq.txt {saved}",
                      ".endc"])
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    corner.run("iq", corner.deck(f"iq {corner.name} sample {seed}", body))
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before
    t, signals = sim.read_wrdata(corner.folder / "iq" / "iq.txt", 8)
    window = t >= settle_ns * 1e-9
    t = t[window]
    clocks = [v[window] for v in signals[:4]]
    i_p, i_n, q_p, q_n = (v[window] for v in signals[4:])
    tanks = [i_p - i_n, q_p - q_n, i_n - i_p, q_n - q_p]

    # whole window, then each half for the drift
    level = corner.vdd / 2
    error, phases = measure.iq_phase_error(t, *clocks, level, cycles=MEASURE_CYCLES - 2)
    tank_error, tank_phases = measure.iq_phase_error(t, *tanks, 0.0, cycles=MEASURE_CYCLES - 2)
    middle = t[0] + (t[-1] - t[0]) / 2
    halves = [measure.iq_phase_error(t[part], *(v[part] for v in clocks), level,
                                     cycles=MEASURE_CYCLES // 2 - 2)[1]
              for part in (t <= middle, t >= middle)]
    drift = max(abs(late - early) for early, late in zip(*halves))
    if drift > DRIFT_LIMIT_DEG:
        raise sim.SimError(f"phases still move by {drift:.3f} degrees between the halves of the window "
                           f"after {settle_cycles} cycles")

    # The wrong sequence runs some 5 % low, so the band is checked only when Q lags. A run held in
    # the wrong sequence reads near 180 degrees and fails the row on its own figure.
    hertz = measure.frequency(t, clocks[0], level, skip=0)
    q_lags = abs(tank_phases[1] - 90) < 90
    if q_lags and abs(hertz / F_NOMINAL - 1) > F_TOLERANCE:
        raise sim.SimError(f"coarse {coarse} runs at {hertz / 1e9:.4f} GHz, outside "
                           f"{F_TOLERANCE:.0%} of {F_NOMINAL / 1e9:.3f} GHz")
    swing = max(float(np.ptp(tank)) / 4 for tank in tanks[:2])

    print(f"phase_err_deg = {error:.4f}")
    print(f"q_deg = {phases[1]:.4f}")
    print(f"ib_deg = {phases[2]:.4f}")
    print(f"qb_deg = {phases[3]:.4f}")
    print(f"tank_err_deg = {tank_error:.4f}")
    print(f"tank_q_deg = {tank_phases[1]:.4f}")
    print(f"drift_deg = {drift:.4f}")
    print(f"f_ghz = {hertz / 1e9:.5f}")
    print(f"tank_amp_v = {swing:.4f}")
    print(f"kicked_q_leading = {int(q_leads)}")
    print(f"# corner {corner.name} sample {seed}: coarse {coarse}, fine {FINE_CODE}, tail {tail}, "
          f"{settle_cycles} cycles to settle, {cpu_seconds:.1f} CPU seconds in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, measure.MeasureError) as error:
        print(f"iq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
