# AITQ design notes

AITQ locks an LC quadrature DCO at 4.000 GHz to a 125 MHz reference through a divide-by-32 and a bang-bang
phase detector. The loop filter, ΔΣ, sequencer, lock detector and register block are SystemVerilog in `rtl/`
(see `rtl/README.md` for the gears, the start-up sequence and the register map). Every analog block is a
hand-written SPICE subcircuit in `spice/`, one cell a file, built on the kit's devices. This page describes the
analog side and how the loop is simulated.

## Oscillator

Two NMOS cross-coupled cores, each with its own 1.5 nH centre-tapped coil, are coupled through a second
NMOS pair on the same tail (coupling ratio m = 0.375). The coupling gates reach the other tank through a
`rppd` resistor of about 600 Ω, which lags the coupling current by about 35°. Two equal tanks with plain
coupling can run with Q either leading or lagging I. The lag gives the Q-lagging mode more loop gain, so it is
the one that grows from any start. We raised it above atan(m) because at 21° a kick toward the wrong sequence
survived for 38 ns at ff.

The coil is a pi model of ideal elements, since the kit has no inductor model. Its series resistance follows
TopMetal2's TC1 of 3800 ppm/K (SG13G2 Process Specification, section 2.13), so Q is 10 at 27 °C, 7.4 at 125 °C
and 13 at −40 °C.

| bank | contents | step |
|---|---|---|
| `cbank` | both tanks' 5-bit binary banks, 36 fF·2^k `cap_cmim` a side with `sg13_lv_nmos` switches, off drains lifted through `rhigh` by a second inverter | 18 to 32 MHz a code |
| `fbank` | one 9-bit bank a tank, one minimum `sg13_lv_nmos` varactor (0.16 × 0.13 µm) a unit, m = 2^k | about 109 kHz an LSB at 4.0 GHz |

Codes count frequency up. A set coarse bit opens its switch, and a set fine bit depletes its varactors.
Both banks are driven from the logic through kit standard cells.

The tails are 40 units of `sg13_lv_nmos` 10 µm × 0.5 µm. `tail_dac` sinks 50 to 150 µA through one such unit
at `vbt`, so each core runs 2 to 6 mA. `cgm_bias` is a constant-gm reference with one mirrored 20 µA output
for each consumer and the amplitude threshold `vref`. `peak_det` and `amp_cmp` on each tank trip at a
single-ended swing of about 0.55 V.

## Dividers, detector and buffers

`div2_cml` is AC-coupled to the I tank and drives `div16_tspc`, a synchronous Johnson counter of eight TSPC
flops at 2 GHz. Its state changes one bit a clock, so the logic's band counter can sample `ph[7:0]` through
synchronisers. `ph0` is DIV.

`bbpd` samples DIV on REF's rising edge with a TSPC flop and retimes on the falling edge. A second `bbpd`
samples the Qb buffer on the I buffer's edge and gives `qlag`, which the sequencer checks at start-up.

Each `clkbuf` is AC-coupled to its tank and drives four lane `sampler` loads and about 600 µm of route.

## Simulating the loop

The `loop` bench (`benches/loop.py`) works at one corner from the block measurements up.

1. The detector's decision point is found by sweeping DIV past REF on the transistor `bbpd` (REF through the
   kit buffer, DIV through a kit buffer).
2. The coarse code is found by bisection on short runs, and the fine code for 4.000 GHz by a two-point fit on
   runs long enough for the swing to settle. Both use the whole transistor deck with the codes as fixed levels.
3. The milliseconds a step of the whole transistor deck with its logic are measured on a 20 ns slice, and
   from them the minutes that the settling run would take on transistors.
4. A 25 ps phase step (DIV early) is settled in gear 3, and the loop then steps down to tracking gear, 112
   REF cycles a gear. The lock detector (32-cycle window) must assert and stay asserted for at least two
   windows before the run ends at 720 cycles.

Step 4 needs that many cycles because the integrator's time constant β/α is 128 to 256 REF cycles in gears 3
to 6, and the step moves the integrator by about 0.5 LSB, twice what tracking gear's β of 1/4 LSB can hold. On
transistors that is several hours a corner, so the two runs that the specification allows stand in. The
settling run keeps REF's kit buffer and the transistor detector and uses the behavioural oscillator and
divider of `spice/behavioural/dco_behav.spice`, fitted at the corner to step 2. Ten REF cycles of the whole
transistor deck with its logic, started in lock with DIV 5 ps late, must then show 32 tank cycles in every DIV
period, a first correction that raises the fine code, and an error that shrinks by more than 1 ps within five
cycles. Power comes from this run. `locked` is 1 only when both runs pass.

Every transistor run with the logic starts from the operating point of the deck with the codes as fixed
levels, taken as `.ic` lines under `uic`, because the operating point with the logic's bridges in the loop
does not converge. The tanks start from a 0.5 V kick in the Q-lagging sequence. The swing then overshoots and
takes some 50 ns to settle, during which the DCO moves about 14 MHz, so REF and the divider start at 60 ns.
The logic's simulation wrapper holds its outputs at the presets, with the bias on and the divider in reset,
until REF's first edge.

`doc/failures.md` lists what broke on the way.
