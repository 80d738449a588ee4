# AITQ design notes

AITQ locks an LC quadrature DCO at 4.000 GHz to a 125 MHz reference through a divide-by-32 and a bang-bang
phase detector. The loop filter, ΔΣ, sequencer, gain calibration, lock detector and register block are
SystemVerilog in `rtl/`. Every analog block is a hand-written SPICE subcircuit in `spice/`, one cell a file,
built on the kit's devices. This page explains the analog side, the loop as a whole and how we simulate it.
The gears, the start-up sequence, the registers and the logic's own tests are described in `rtl/README.md`,
and this page uses its register names without repeating its tables.

## Oscillator

Each tank has an NMOS cross-coupled pair and a parallel NMOS coupling pair (coupling ratio m = 0.375), both
with their sources at ground. The current comes from the top: a PMOS tail of 40 units (20 µm × 0.5 µm each, as
eight instances of five) feeds the coil's centre tap, and the tail capacitor sits on that node too. The tank therefore rests near
0.5 V rather than near the supply. The first design had NMOS tails at the bottom and the tank at vdd, where a
fine varactor saw vdd plus the swing across its oxide (1.89 V at tt against the kit's 1.65 V).

The coupling gates reach the other tank through an `rppd` resistor of about 600 Ω, which lags the coupling
current by about 35°. Two equal tanks with plain coupling can run with Q either leading or lagging I. The lag
gives the Q-lagging mode more loop gain, so it is the one that grows from any start. We raised the lag above
atan(m) because at 21° a kick toward the wrong sequence survived for about 40 ns at ff. The dco bench reads Q
90.0° behind I at every corner.

The kit has no inductor model, so the coil is a pi model of ideal elements. Each coil is two 0.5 nH halves
coupled with K = 0.5, which gives 1.5 nH across the tank and about 0.125 nH of common-mode inductance at the
centre tap. The series resistance follows TopMetal2's TC1 of 3800 ppm/K (SG13G2 Process Specification,
section 2.13), so Q is 10 at 27 °C, 7.4 at 125 °C and 13 at −40 °C.

| bank | contents | step |
|---|---|---|
| `cbank` | both tanks' 5-bit binary banks, drawn (see below), 33.75 fF of `cap_cmim` a unit and 2^k units a bit on `sg13_lv_nmos` switches, open drains lifted by a second inverter through `rhigh` | 18 to 23 MHz a code in the 4 GHz band (model bench) |
| `fbank` | one 9-bit bank a tank, one `sg13_lv_nmos` inversion-mode varactor of 0.28 µm × 0.13 µm a unit, 2^k units a bit | 101 to 115 kHz an LSB in the 4 GHz band (dco bench) |

Codes count frequency up. A set coarse bit opens its switches, and a set fine bit depletes its varactors.
Both banks are driven from the logic through kit standard cells.

An open coarse switch carries about 0.88 of the tank swing on its drain, on top of the level it is lifted to.
The lift inverters therefore run from a rail near 0.56 vdd (0.675 V at tt) instead of vdd, to keep gate to
drain under 1.5 V. The rail is an NMOS follower from vdd with about 120 µA of `rhigh` bias and the 0.6 pF
`vlift` MIM. Its source resistance of 310 to 410 Ω settles the drain steps in 0.4 to 1.5 ns on the extraction,
where the first rail, a 10 µA resistor divider of about 30 kΩ, took over 100 ns. The lift inverters are sized
to their bits (inv_16 for bit 4 down to inv_1 for bit 0). The worst device in the dco bench's oxide run, which
reads every thin-oxide device of the deck, is a `div2_cml` latch node (1.294, 1.189 and 1.364 V at tt, ss and ff).

The fine unit is 0.28 µm wide. With the tank near 0.5 V the varactor channel forms over only part of the
cycle, and the span is shortest with slow devices at −40 °C and the low supply, where the fine step falls while
the MIM coarse step does not. On the drawn banks the worst band there is 23, over the step from 23 to 24, where
coarse bits 0 and 1 turn off and the step is about 10 % larger than its neighbours. The dco bench reads the
bands from rise 11, before the swing has settled, which flatters the span by about 2 %. The `fine_span` bench
(the fine bench with `--span`) therefore reads bands 23 and 24 at tail code 6 from rise 40, at the `ss_cold`
corner alone. At 0.24 µm it read 1.36 steps, and at 0.28 µm it reads 1.58. A wider unit also raises the fine
step and with it the loop gain at ff: the largest fine step is 187 kHz at ff and the model bench keeps
tracking_bw at 2.27 MHz there (signoff sim at d819039).

The kit draws a transistor's length (2 nm) and width (4 nm) once an instance, shared by all of its m copies,
while the threshold draw scales with the total area. Where the geometry draw matters between the tanks we
therefore build a device of several instances. The tail is eight instances of five units, and fine bits 8 to
6 are instances of 32 units, with bits 5 to 0 one instance each. As single instances, the tail's 0.40 % length
draw had moved Q by −0.28 and −0.58° on the two worst ss samples of the iq bench, and the fine bits by −0.46
and +0.39°. Every draw changes with the netlist, so only the spread compares, and over 20 samples it did not
move beyond the noise of the draws:

| iq bench, 20 samples | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| tank_err_deg, worst | 1.52 | 2.43 | 1.77 | 1.62 |
| tank_err_deg, rms | 0.80 | 0.87 | 0.79 | 0.69 |
| phase_err_deg, worst | 2.53 | 3.28 | 3.15 | 3.37 |

The runs are at ceac342 (before) and f10da58 (after), schematic with the extracted coarse banks. The tanks'
error is mostly the coupling pair's threshold mismatch. On tt sample 5, the new worst, the pair moved Q by
1.28° and the split tail and fine bank together by 0.002° (each group's mismatch scaled by 10⁻⁹ in a copy of
the kit model, which keeps every other draw). At ss the clocks add the buffers' own error, 1.0 to 1.2° rms a
phase against 0.7° for the tanks.

The cross-coupled and coupling pairs stay whole. Their error is threshold mismatch, which does not depend on
how the area is cut, and as six and eight instances they added about 27 fF to each tank node, which took
55 MHz off the top band at ss in a trial of the dco bench. The dco, fine, loop and model benches fold parallel
instances before they run, so the split costs only the iq bench, which draws mismatch: 58 more transistors in
its 839.

## Coarse bank layout

The coarse banks of both tanks are one drawn block. `layout/cbank.py` places the kit's `cmim`, `nmos` and
`rhigh` PCells and the kit's inverters and draws its own routes into `build/layout/cbank.gds` (`make layout`,
KLayout's Python module). The block is 186 µm × 143 µm.

Each tank node is one row of eleven cells. A cell holds 1, 2 or 4 LSB units: a MIM of 33.75 fF a unit with its
bottom plate on the tank, a switch of 24 µm a unit in 4 µm fingers, and the lift resistor, 30 µm of `rhigh` for
one unit and shorter in proportion, so every cell settles in about 5 ns. Bit 4 is four cells of four units,
bit 3 two of four, bit 2 two of two, bit 1 two of one and bit 0 one. The row reads 4 3 4 2 1 0 1 2 4 3 4, so
each bit's centroid is the centre of the row, and a dummy cell with every terminal on `vss` closes each end.
The tank runs along its row on TopMetal1 over the joined Metal5 bottom plates. Each drain rises on Metal4
straight from its switch to its top plate, because every femtofarad on a drain lowers the off-state
capacitance and so the coarse range. A one-unit drain carries about 5.7 fF of wiring and a four-unit drain
about 17 fF, mostly the switch's own drain strips (Magic's extraction of the drawing at beda1c7).

The I half (the row of `i_n` next to the centre line, then `i_p`) is drawn once, and the Q half is its mirror
image about the horizontal centre line. The inverters, the lift follower with its bias and the `vlift` MIM sit on that line,
and each shared line reaches both halves by tracks placed symmetrically about it. This matters because the
I/Q error is about (Q/m)·(ΔC/C): with Q near 10 and m = 0.375, a femtofarad of difference between the tanks
(0.05 % of a tank) would cost about 0.8°. On the capacitance-only extraction the `cbank` bench reads no
difference between `i_p` and `q_p`, or between `i_n` and `q_n`, at any of the 32 codes at tt, ss and ff (it
prints to 0.1 aF). Within a tank the outer row's node carries about 4.6 fF more than the inner one
(1581.9 against 1577.4 fF at code 0 at tt), and both tanks share that imbalance, so it does not move I against
Q.

Against the schematic, the extraction adds 57 to 62 fF to each tank node with every switch on and 118 to 123 fF
with every switch off (`cbank` bench at tt, signoff sim at 666ebaa, each node driven alone at 4 GHz with the other three held). The fixed
MIMs across each tank went from 12.94 µm to 12.34 µm to bring the top band back up at ss.

The loop benches simulate the same extraction. `layout/reduce.py` (`make extracted`) merges Magic's switch
fingers back into the schematic's devices, drops the dummies, and folds metal that touches no device into its
neighbours as series capacitance. It keeps 1,897 of Magic's 1,986 fF of wiring (CI run at 6d906a8), and signoff matches the reduced
netlist against the schematic before the benches use it.

## Bias and amplitude trim

`cgm_bias` is a constant-gm reference with one mirrored 20 µA output for each consumer and the amplitude
threshold `vref`. `tail_dac` turns its 20 µA into a base current and four binary bits (nominally 35 µA plus
7.5 µA an LSB), mirrors it five times over and sinks it through five PMOS units of the tail,
diode-connected, which set `vbp` for both cores. One diode unit against about 8 pF of tail gates gave `vbp` a
time constant of 8 to 17 ns over the codes, so a start or a code change moved the frequency for tens of ns.
Five units at five times the current give 1.7 to 3.6 ns at the same `vbp` (block deck run by hand at 0fdc10a,
schematic). The DAC was run by hand on its block deck before that change; the current range moved by less
than 1.5 % with it:

| corner | code 0 (µA) | code 15 (µA) | LSB (µA) |
|---|---|---|---|
| tt | 38.9 | 155.8 | 7.79 |
| ss | 43.8 | 174.4 | 8.70 |
| ff | 38.8 | 155.9 | 7.80 |

The sinks take their gate through a filter of about 200 kΩ and 5 pF (four `rhigh` in series and four 29 µm
MIMs), whose pole sits at 129, 120 and 158 kHz at tt, ss and ff (block deck). Without it the reference's own
noise reached both tails through the sink gates, and `.noise` at the centre tap put 88 % of the tail noise at
1 MHz in `cgm_bias`. The input unit stays on `ib` ahead of the filter, so the reference current and the static
DAC currents do not change, and the `vbp` time constant stays at 1.6 to 3.6 ns. The filter and its hold
capacitor add about 4,200 µm² of MIM.

A filter of about 1.3 µs would hold the sinks back at every start, so `tail_dac` takes the bias enable on its
own `en` pin. While `en` is low, `xclear` empties the filter and `hold` is precharged. When `en` rises,
`xbypass` shorts the resistors until `hold` has run down on a current mirrored from `ib`, about 0.4 µs after
the reference is up. `benches/blocks/tail_dac_start.sp` runs the DAC through the sequencer's timing: the
bias wait, four trim trials of 320 ns (codes 8, 4, 6 and 5, ending on 4) and a restart. Each reading is the tail
current against its code's static value, or against the current before the restart (hand runs on the
schematic at 30c91e9):

| corner | end of bias wait | worst later trial | end of 128 ns off | 320 ns after the bias returns |
|---|---|---|---|---|
| tt | −0.10 % | +0.18 % | 0.35 % on | −0.19 % |
| ss | −0.44 % | −0.23 % | 0.45 % on | −2.08 % |
| ff | −0.13 % | +0.14 % | 0.28 % on | +0.02 % |

One trim code is about 11 % of the tail current at code 4, so these errors are far below a trim step.

The filter also changed what a tail code step does. A sink that stopped fell into deep triode, and the change
in its channel charge kicked the filtered gate, which then relaxed with the filter's time constant where the
diode used to take it out in tens of ns. From code 8 to 7 the tail current sat 0.72 to 1.06 % low 30 ns after
the step and 0.35 to 0.42 % low 1 µs after it, about one fine LSB at first with 2.5 to 3.1 MHz/mA of tail
pushing. The idle sinks now run into `vdd` through dump switches of the same size as the bit switches, so every
sink stays saturated. The same step then leaves 0.004 to 0.10 %, and the trial at code 4 in the table above
reads within 0.2 %, against 2.4 to 3.3 % low without the dump switches. The cost is the unused bits' current,
(15 − code) × 37.5 µA from `vdd_osc`, which is about 0.4 to 0.6 mW at the trimmed codes.

Each core then runs 1.6 to 6.3 mA. The top code exceeds the 6 mA budget at tt and ss, but the trim never
selects it there. At the trimmed codes both cores together draw 5.87 mA at tt, 8.52 mA at ss and 4.70 mA at ff.

`peak_det` on each tank is a pair of AC-coupled source followers into a 0.1 pF hold capacitor. It passes only
about half of the tank swing to `vpk`. `vref` comes from a replica follower whose gate sits at 0.786 vdd, so
`amp_cmp` trips near 0.33 V of single-ended swing at tt, ss and ff. The ratio is set against `vpk` where the
sequencer reads it, 304 ns into a trial. The detector is still charging after 16 ns and gains about 20 mV more,
so the earlier 0.75 vdd, set on the early reading, trimmed one or two codes low. The first design's 0.55 V is out of reach of a tank
centred near 0.5 V, where the swing stops rising with current at about 0.45 V. The comparator has 20 µA stages and short loads and
decides a 20 mV step in 2 ns, well inside a trim trial. With the first design's 1 µm loads it took 10.6 ns.

The sequencer's 4-bit search keeps the largest tail code with neither `ahi_i` nor `ahi_q` high. In the dco
bench, read at 304 ns, it ends on code 4 at tt, 7 at ss and 2 at ff, with a mid-band swing after 16 ns of 0.312,
0.303 and 0.329 V. One code raises the swing by 25 to 30 mV and the settled `vpk` by 16 to 20 mV. The trimmed
and the next code read as follows (`vpk` − `vref` at 304 ns, trim runs at 29c04c7):

| corner | trimmed code | vpk − vref | next code | vpk − vref |
|---|---|---|---|---|
| tt | 4 | −14.9 mV | 5 | +4.7 mV |
| ss | 7 | −23.9 mV | 8 | −7.2 mV |
| ff | 2 | −7.7 mV | 3 | +12.7 mV |

Note that the comparator's own offset without mismatch is about −3 mV at tt but about −7 mV at ss, 125 °C,
where code 8 sits on the trip (one output at 1.04 V, the other at 0.37 V). At ss the nominal trim can
therefore fall on 7 or 8. With mismatch (`amp_offset` bench, 5 samples at tt) a pair trips 10 mV early on
average with 8.6 mV sigma, so at tt 12 of 20 pairs trim to 4, 6 to 3 and 2 to 5.

In the lowest band at the dco bench's start-up code, the small-signal loop gain of the two cores in the
Q-lagging mode is 1.66, 1.35 and 1.79 at tt, ss and ff, and 1.08, 0.92 and 1.16 in the Q-leading mode (CI run at 286ebb2), against our aim
of 2. Both cores' cross-coupled pairs are broken and driven in quadrature, and each mode's gain is read where
its loop phase crosses zero. The DCO starts from a 20 µA kick at every corner, with 0.23, 0.21 and 0.21 V of swing at
30 ns.

## Phase noise

The model bench estimates the DCO's phase noise from the impulse sensitivity and the device noise. Charge
kicks on the I tank give the differential ISF, and `.noise` at 16 bias points of the cycle gives the noise
densities. The tail node's ISF mean comes from a dc pushing run (50 µA into the centre tap) instead of from
kicks. A kick there moves the amplitude, which relaxes over many cycles, so the kicks read the mean as zero
and understate the tail's flicker.

![Estimated DCO phase noise by source at tt](phase_noise.png)

The figure is an estimate, not a simulated spectrum. It comes from the model bench at tt on transistors with
the extracted coarse banks (CI run at 2c18dcf) and is drawn by `doc/phase_noise.py` (through `make plots`) from
the bench's `phase_noise.csv`. The dashed line is the walk and flicker that the phase-domain model is given. The
estimate at 1 MHz was −105.9, −106.4 and −106.8 dBc/Hz at tt, ss and ff before the sink-gate filter, with the
near-dc noise on the tail node dominant below 10 MHz. With the filter it is −111.26, −110.41 and −111.79 dBc/Hz
(model bench at 30c91e9), against the −110 dBc/Hz aim of the architecture (AITQ architecture, DCO frequency
plan). At 1 MHz the tank's differential white noise is now 79, 89 and 72 % of it and the tail's near-dc noise
19, 9 and 26 %. The next step at ss would be the tank's own white noise, not the bias. Below the filter's pole, around 100 kHz, the tail still dominates, and the loop takes that
part out. The figure above predates the filter.

## Dividers, detector and buffers

`div2_cml` is AC-coupled to the I tank. Its clock devices are mirrors with no tail below them, so the large
swing switches them fully and the stack keeps its headroom at 1.14 V. Both load resistors of each latch are
equal. An identical, biased copy on the Q tank has its output left open, so both tanks see the same load. The
divider feeds `div16_tspc`, a synchronous Johnson counter of eight TSPC flops at 2 GHz with a self-correcting
input on flop 5. Its state changes one bit a clock, so the logic's band counter can sample `ph[7:0]` through
synchronisers. `ph0` is DIV. Clocked through a kit `buf_16`, the counter divides at 3.0 GHz at ss and fails at
3.3 GHz, so it meets the 3 GHz aim with no margin.

`bbpd` is a StrongARM front end that evaluates while REF is high and precharges every internal node while REF
is low. Kit-size inverters follow it into a NOR SR latch, and a TSPC retiming flop on the falling REF edge
drives `e`. The logic samples `e` on the next rising edge, so the detector's lag is one REF cycle.

Two details of the detector are not obvious:

- A narrow NMOS is always on between the two input drains. Without it a DIV edge during regeneration turns
  one input device off, that side loses its pull-down and the outputs park for hundreds of ps.
- The inverters sit between the front end and the latch because the latch's inputs load the front end by a
  capacitance that depends on the stored state. Connected directly, that gave 2.7 ps of hysteresis at ss.

The detector bench (`bbpd`, `python3 -m aitq.detector`) drives REF through a kit `buf_2` and DIV through a
`buf_1`, each from a 50 Ω source with 50 ps edges. Its figures feed the model.

| figure | tt | ss | ff |
|---|---|---|---|
| decision point, DIV less REF at the pins (ps) | 27.0 | 37.6 | 19.6 |
| worst hysteresis (ps) | 0.017 | 0.03 | 0.098 |
| added noise, time-varying estimate (ps rms) | 0.092 | 0.150 | 0.057 |
| added noise, balance-point estimate (ps rms) | 0.35 | 0.53 | 0.20 |
| power at 125 MHz (µW) | 9.1 | 9.5 | 11.0 |

The decision point moves by at most 0.42 ps between 40 % and 60 % REF duty.

The added noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent
in transient. We build it from the impulse sensitivity of the decision. A deck with a single REF edge puts
DIV at its own flip (found by bisection on the sign of the outputs) and injects 0.02 fC into one front-end
node (`sp`, `sn`, `xp`, `xn`, `tl` or `divb`) at one of 13 times from 70 ps before the REF edge at the source
to 210 ps after it. The change that leaves in `sp` minus `sn`, read when a 0.01 ps DIV shift has moved it
by 10 mV, gives that node's sensitivity in ps of DIV timing for each fC. Each transistor whose channel lies
between these nodes or a supply then adds its white channel noise (the kit model's `sid` along the same
edge), weighted by the square of its sensitivity. So the noise of the input pair and the latch counts only
while the decision can still be moved. For example at tt the `divb` node is worth 7 ps/fC at 95 ps, when
DIV crosses, and nearly nothing 35 ps later.

The figure leaves out flicker and induced gate noise, the SR latch and retiming flop behind the front end,
and the kT/C charge that `tl` holds from before the first injection time, which is a few fs. The 13 times
are joined by straight lines, so a sharp peak in sensitivity is only roughly integrated. The older
estimate from `.noise` at the front end's balance point is still printed (`added_noise_balance_est_fs`).
It refers the noise through the input pair in triode, where the gain is low, so it reads three to four
times higher.

`qlag` comes from `seqdet`, a CML master-slave flop on the tanks. Both tanks are AC-coupled into it, and its
clock devices are mirrors with no tail below them, as in `div2_cml`. The master tracks Q while I is high and
holds it from the falling edge of I. There a lagging Q sits at its peak, a quarter period from either of its
edges. The slave passes the held level on while I is low, so its outputs rest at one level as long as the
sequence stands, and a small differential stage turns that level into CMOS. A second `seqdet` with I and Q
swapped gives the Q tank the loads that the first gives the I tank, and its output is left open. The pair
lowers the band by about 8 MHz at the top and 4 MHz at the bottom at tt and by 5 MHz at the top at ss (dco
bench on transistors with the extracted banks, CI run at b23a4d9 against the one at 56d05bf).

The detector sits on the tanks because the lane clocks swing as little as 0.53 to 0.62 V at ss and −40 °C
(iq bench without mismatch at coarse 24 and tail code 5, on the design at 49e6e2c), where the tanks still swing 0.3 V a
side. The first detector sampled the Qb buffer on the I buffer with a copy of `bbpd`, and at the buffers'
levels its front end never reset, so qlag stayed at whatever state the latch started in. The `qlag` bench
drives the tank nodes of `pll`'s two detectors through 50 Ω from sines at the tanks' own peak and common
mode, steps Q's lag through 90°, −90°, 60°, −60°, 120° and −120°, and reads qlag over the last two cycles of
each. The row qlag_sequence asks for 0.3 V of margin from half supply in every case at tt, ss, ff and
ss_cold. Swept further outside CI (schematic, sweeps of the same deck on the detector of b23a4d9), qlag read high from 10° to 175° of lag and low
from 5° to 170° of lead at tt, ss, ff and ss_cold, and at tt and ff also at 175° of lead, so the decision
falls within about 10° of the falling edge of I.

Each `clkbuf` is AC-coupled from its tank into an NMOS CML pair with resistor loads and a 1 mA tail, 50 times
its `ib`. The pair is all that the tank sees and it loads both tank nodes alike, so Ib and Qb can take the
inputs swapped without a dummy. One side of the pair feeds three AC-coupled, self-biased CMOS stages, the last
of which drives four lane `sampler` loads and about 600 µm of route. Each stage is biased by an rppd resistor from its output to its input, and
the kit draws its length mismatch once an instance, so the first two stages are twelve instances of four
times the minimum area and the driver's PMOS is 24 instances. A plain inverter anywhere after a self-biased
stage meets the slow edge before it at its own trip point and skews it, so every CMOS stage is self-biased.

Driven at the tanks' own swing, the buffer takes 175, 202 and 146 ps at tt, ss and ff and draws 2.86 mW at
tt, and its delay spread is 0.182, 0.462 and 0.272 ps sigma (`make clkbuf-spread`, 8 samples of 8 buffers,
at 2bf8ea1), against a budget of 0.25 ps. The stages run small-signal, which is what lets their self-bias
cancel their own thresholds, but it also means that the output never reaches CMOS levels at tt and ss (0.48
to 0.67 V at ss), and at ss the driver's threshold mismatch then sets most of the spread. Buffers that do
reach the rails spread by 0.67 to 1.2 ps at ss, because a self-biased stage with a rail-to-rail output no
longer auto-zeroes. Both the swing and the spread are open (failure notes, full-swing clock buffers).

## Loop

The proportional step β is a fraction of a fine step, realised by the first-order ΔΣ on the fine code, and
the integrator moves by α = β/32 a cycle in gears 1 to 6. A gear is left after its dwell, never shorter than
2β/α, and two quiet windows in a row. A quiet window has e balanced and the divider's Johnson phase moved by
one 2 GHz clock at most. We ask for two because a loop still ringing after a large frequency step balances
the one window in which its phase crosses zero.

In tracking gear a background calibration sets β. The logic adds a dither of ±β/4 from an LFSR to the filter
output and counts, each cycle, whether `early` agrees with the dither sign applied D = `CAL_LAG` edges before.
A higher loop gain shows more of the dither at the detector, so a count above `CAL_TARGET` shrinks β. The first
`CAL_FAST` windows last 512 cycles and step β by a quarter. Later windows last 4096 cycles and step it by a
sixteenth. The short windows are off at reset (`CAL_FAST` = 0): a 512-cycle window holds about 11 counts of
signal against a spread of about 23, so they walked β about at random. β is clamped to 0.1 to 0.6 LSB, which
leaves room for 1 ps of REF jitter, where β sits at the upper clamp at tt and ss. D must suit the loop's real
latency. A sample read D edges after a dither sign reached y has seen that sign act on the tank for D less the
latency in REF cycles. The latency from the sampling REF edge to the fine bank is two REF cycles plus the
logic's code path and the kit buffers into the bank, 16.84, 17.22 and 17.88 ns at ff, tt and ss in the model
(2.10 to 2.24 REF cycles; model bench in the CI run at 0abd42e), so D = 4 lets each sign act for 1.76 to 1.90
cycles, before the loop's own correction of it reaches the tank. At D = 3 a sign would act for only 0.76 to
0.90 of a cycle, a share that the code path sets at each corner: the count read low, β settled high, and over
nine model seeds the bandwidth at ss without REF jitter averaged 3.9 MHz, with five seeds above 4 MHz and one
beyond the highest tone (the same model runs with `CAL_LAG` at 3). D is therefore the latency in REF cycles
rounded up, plus one; the loop bench prints it as `lag_d` from its check pair. Two cycles short, the count
reads about zero and β runs to its upper clamp. One cycle long, the loop's correction has begun to reach the
sample and the count gains little: on the typed tt model the bandwidth narrows only from 2.65 to 2.52 MHz
(`tests/test_cal_lag.py`).

The count in a 4096-cycle window grows with the loop gain a cycle and with the time each sign has acted. With
`CAL_TARGET` = 90 and D = 4 the calibrated loop reads 2.06, 2.39 and 2.58 MHz at tt, ss and ff on average over
seeds 1 to 9 without REF jitter (model runs at 0abd42e on the fitted sets of its CI run). Each long window
reads its count with a spread of about 64, so β wanders by 15 to 20 % rms. Across those nine seeds, without REF
jitter and with 0.5 and 1 ps, the bandwidth read 0.96 to 3.90 MHz, with ff without REF jitter at 1.97 to 3.01
MHz, ss with 1 ps at 1.23 to 2.38 MHz and one run under 1 MHz (tt without REF jitter), and the peaking exceeded
1 dB in 2 of 81 runs (1.02 and 1.03 dB, with 1 ps). This stays open as `cal_wander`.

Lock is judged on the Johnson phase as well as on e. `lock` is asserted after `LOCK_RUN` passing windows in
a row, each with the phase within one 2 GHz clock of where the run began and no `sat`, and the first of them
with e balanced. Once locked, only a phase move of two clocks (1 ns) or `sat` clears it. In tracking gear a
loop in lock can hold one sign of e for a whole window, because its steps are smaller than the DCO's wander.
When every window of the run had to balance, the slowest of four cold starts at tt spent 4.6 µs in tracking
gear before lock (15.58 µs in all, model bench at edbe495). With the first window alone the slowest starts
lock at 12.00, 11.74 and 11.23 µs at tt, ss and ff (model bench at c35e6e0). In acquisition a pinned integrator no longer hops straight away. A `bandcnt` window first
confirms that the DCO is short of the target at the end code, and a refused hop returns to acquisition
without restarting the divider. `TRACK_TIMEOUT` bounds every gear and tracking without lock.

Every flop but those of the REF-activity check runs on REF, so a missing REF would otherwise freeze `lock`
high. The check runs on DIV (`ph0`), which keeps running from the free DCO. After eight DIV periods without a
REF edge it clears `lock` and sets `lol` without waiting for a REF edge, at most 12 DIV periods (96 ns) after
the last one. When REF returns the loss of lock is handled as any other, and the loop relocks in AUTO with
relock enabled. In the logic bench lock fell 80 ns after REF stopped and came back 5.9 µs after it returned.

## Phase-domain model

The loop's noise and bandwidth rows come from a model that steps one REF cycle at a time, fitted at each
corner to transistor runs of the blocks.

| module | contents |
|---|---|
| `aitq/model.py` | `Params` and `Plant`: the DCO frequency band_hz[c] + kf_hz[c]·fine, divider and detector with its decision point, metastability window, added noise and latency, DCO walk and flicker (five poles, one a decade), REF jitter |
| `aitq/logic_model.py` | `LoopFilter`, a bit-true copy of the filter, ΔΣ, gear stepping and calibration (see `rtl/README.md`) |
| `aitq/noise.py` | ISF from kicks, phase noise from the ISF and `.noise`, walk and flicker a cycle |
| `aitq/fit.py` | band table from six probe codes, model spectrum, jitter-transfer tones, bandwidth and peaking, integrated jitter |
| `aitq/closed.py` | the RTL in Icarus closed around `Plant` through cocotb |

The fine code takes effect `latency_s` after the REF edge that sampled `early`. The model bench builds the
latency from block runs: the detector's lag in REF cycles (one), the logic's register cycles counted on the RTL
in Icarus (one, from two runs whose signs split), and an output run from REF at the detector's pins through the
logic and the kit buffers into both fine banks on transistors, with the tank running. In the output run the
logic's bits change 10 ps plus the routed logic's code path after REF: `CODE_PATH_S` holds 1.108, 1.732 and
0.746 ns for tt, ss and ff, the flow bench's timing from the ΔΣ's code registers to the fine ports at typical,
slow and fast Liberty, clock tree included (RTL at d30c4d1). The nine bit delays are weighted by how often a
counting code toggles each bit, since the tracking gear moves mostly the low bits (1221, 1881 and 837 ps at tt,
ss and ff, model bench in the CI run at 0abd42e; a single `sg13g2_buf_1` drives f8 into 1024 varactor units and
takes 1.6 ns at tt). The loop deck delays REF into the co-simulation by the same code path, and the loop bench
compares the model's latency with its check pair's (row model_latency). The flow bench holds the routed logic
to the model's code path (row model_code_path). The LFSR starts from the RTL's seed.

The band table rests on each coarse bit removing its own capacitance, so 1/f² is
linear in the bits, and codes 0, 1, 3, 7, 15 and 31 give every band. The fine LSB scales as f³ from the band
that was measured. `model.parameters(corner)` returns typed-in sets for the tests. Their latencies are typed in from the model
bench's parts and the code path (16.83 to 17.88 ns), while their metastability window (0.2 ps), flicker (0.02 ps) and swing table
are estimates, not bench figures.

The model bench fits, at tt, ss and ff (CI run at 286ebb2, on the extracted coarse banks):

| figure | tt | ss | ff |
|---|---|---|---|
| codes for 4.000 GHz (coarse/fine) | 17/161 | 22/365 | 10/148 |
| K_F (kHz an LSB) | 95.6 | 87.5 | 113.5 |
| coarse step (MHz) | 21.6 | 23.4 | 18.1 |
| divider delay (ps) | 238 | 372 | 167 |
| latency (ns) | 16.11 | 16.14 | 16.09 |
| walk a REF cycle (fs) | 67.0 | 74.3 | 61.4 |
| flicker a REF cycle (fs) | 25.7 | 22.2 | 23.4 |
| σ_e (ps) | 0.436 | 0.605 | 0.313 |
| calibrated β (LSB) | 0.300 | 0.431 | 0.169 |

With the clamp at 0.1 to 0.6 LSB the calibration has room at every corner, also with REF jitter: 1 ps rms
moves β to 0.546, 0.552 and 0.523 LSB and leaves the bandwidth at 1.62, 1.51 and 2.55 MHz with at most
0.70 dB of peaking. At the clamp's ends the model bench reads 0.43, 0.40 and 0.65 MHz with β held at 0.1 LSB
(no REF jitter), and 2.15, 1.93 and 2.67 MHz with at most 0.70 dB of peaking with β held at 0.6 LSB and
1 ps of REF jitter (same run).

## Benches

Every bench runs at the corner that `signoff` gives it. Rows, figures and CPU times are in the Results section
of `README.md`.

Wherever a bench includes `qdco`, the coarse banks are their reduced extraction (`make extracted`), and the
rest is schematic with estimated wire loads. The same fit deck of the whole loop at tt, run side by side at
8ec8737, took 129 CPU seconds with the extraction and 130 with the bank's schematic. In the CI run at 6d906a8
the check pair took 8.3 to 9.5 CPU-minutes a corner, against 7.4 to 8.5 on the schematic banks in the CI run at
8b00d95, on other codes and under a similar load.

`dco` (`benches/dco.py`) runs `qdco` on transistors with its own `cgm_bias` and `tail_dac`, loaded by
`div2_cml` and its dummy, the two sequence detectors, `peak_det` and `amp_cmp`, and four `clkbuf` with their 16
samplers and 80 fF routes.
The code lines come through kit buffers. It runs the trim search at mid band, then every band over the whole
fine bank, the fine steps, the oxide voltage of every thin-oxide device at one code above the trim, the
start-up from a 20 µA kick read at 30 ns, and the two-core loop gain of each mode. Each coarse run gets its own
start, and its frequency is read over one period from the eleventh rising crossing, since rises 9 to 11 still
read spans 0.33 to 1.0 MHz high. It also prints the start drift at the 4.000 GHz codes, fitted as the check
pair fits it.

`fine` (`benches/fine.py`) is the short bench that the fine-varactor fault reruns. It estimates the band for
4.000 GHz from a few coarse runs, then measures the steps 0 to 1, 255 to 256 and 510 to 511 and the mean LSB
in that band and in the top band, at tail code 8, and carries the project row fine_step_short. The locked row
fine_step stays on the dco bench. ngspice keeps the state from one run to the next in a session, so the bench resets
before every run and sets every code again afterwards.

`loop` (`benches/loop.py`) works from the block measurements up:

1. The detector's decision point is found by sweeping DIV past REF on the transistor `bbpd`.
2. The coarse code is found on short runs of the whole transistor deck, and the fine code for 4.000 GHz by a
   two-point fit on runs that release the divider.
3. The transistor check pair runs the deck with the logic in `d_cosim`, in gear 1 (β = 16 LSB), with REF
   placed 15 ps late in one run and 15 ps early in the other, and a null run a fraction of a time step from
   the late one. Every DIV period must hold 32 tank cycles, the first correction must be ±16 LSB, the phase
   slope against the code difference must be within 25 % of K_F·T_REF/f0, and the DCO must start within 2 LSB
   of 4.000 GHz. The pair also gives the latency. The band, fit and check runs leave out the lane samplers,
   which only load the clock buffers. The sequence detectors load the tanks and stay in every run.
   A run of the whole deck, placed like the late run, gives the power over its first sampling REF cycle, in
   total and for each supply domain of `pll`.
4. The model runs the same pair with the bench's band, fine step, latency and decision point, and
   `settle_err_pct` compares the cycles it takes to cancel the step between the two runs.
5. The behavioural settling run uses `spice/behavioural/dco_behav.spice`, fitted at the corner to step 2, with
   REF's kit buffer, the transistor detector and the logic. A 25 ps phase step (DIV early) is settled in gear 3,
   the gears step down every 64 cycles, and the lock detector must assert and hold for two 32-cycle windows
   within 640 REF cycles.

`locked` is 1 only when the pair and the settling run both pass. The settling run may last 640 cycles because
one earlier run at ss locked only at cycle 543, but it pauses on every change of the `lock` line and stops once
lock has held for two windows. The null run of the pair runs at tt alone, and the band search starts from the
band that the model's tuning table gives for 4.000 GHz. In the CI run at 6d906a8 lock came at 3.06, 3.32 and 3.06 µs at
tt, ss and ff (about cycles 383, 415 and 383). The tail codes (4, 7 and 2) are the dco bench's trims from an
earlier run; in the CI run at 6d906a8 the dco bench trimmed to 4, 7 and 1. REF is timed at its buffer's input, since the detector's kickback moves the buffer's output edge
by a few ps with the state of DIV.

Every transistor run with the logic starts from the operating point of the deck with the codes as fixed
levels, taken as `.ic` lines, because the operating point with the logic's bridges in the loop does not
converge. The dividers' CML latches are symmetric, so they start from a set state. Each tank gets a short
current burst, Q a quarter cycle after I, so the DCO starts in the Q-lagging sequence near its final swing.
With one `vbp` diode unit and the divider rail the DCO drifted by −4.2 to −5.4 fine LSB over the pair's first
DIV period. With five units and the follower rail it drifts by 0.63, 1.50 and 0.45 LSB at tt, ss and ff (CI run at 286ebb2).
At ss that is still over our aim of one LSB, so `dco_settling` stays on the pending list.

`model` (`benches/model.py`) runs the blocks on transistors at tail code 8 (tuning probes, one band, the
divider, the detector, ISF kicks, the pushing run and `.noise`), fits the model and runs it in tracking gear.
Each model run first lets the calibration settle for 0.4 ms (50,000 cycles).

| row | run after settling |
|---|---|
| dither | peak-to-peak error over 4096 cycles |
| rj | DIV phase over 32,768 cycles, integrated from 10 kHz to 62.5 MHz |
| tracking_bw, peaking | REF tones over 131,072 cycles, 0.05 ps above 1 MHz and growing as 1/f below |
| tracking_bw_refjitter, peaking_refjitter | the same with 0.5 ps rms of white REF jitter |
| tracking_bw_refjitter1ps, peaking_refjitter1ps | the same with 1 ps rms of white REF jitter |
| (printed, no row) | the same with the calibration off and β held at 0.1 LSB (no REF jitter) and 0.6 LSB (1 ps) |
| cold_lock | the RTL in Icarus around the fitted model through cocotb, worst of four DIV start phases |

Tones of equal size do not work here. At 0.15 ps the loop slews and the bandwidth reads about half, and at
0.05 ps the low tones drown in the DCO's flicker. The bench does not run the trim search, so the model keeps
its typed swing against tail code. It does run the `qlag` deck with Q lagging by 90° and gives the model
the level that the transistor detector holds there (`qlag_lagging`), so a detector that misreads the sequence
stops every cold start at the sequence check and fails cold_lock. The typed-in sets take qlag as high.

Before its block runs the bench folds the kit transistors that sit in parallel inside one subcircuit (same
nodes, same parameters) into one instance with their `m` summed, in its own copy of the cell netlist. The
clkbuf's stages are split into many equal instances for their mismatch, and without mismatch the kit hands
`m` to the PSP model's `mult`, so the equations do not change. At ff the ISF deck's waveforms matched the
unfolded deck's within 3 nV on the same time points, while its CPU time fell from 114.5 to 80.3 seconds (both
decks run side by side). The bench skips the folding if the corner loads the kit's mismatch models.
Every block figure of the bench agreed with the unfolded run within 4·10⁻⁶.

The tracking rows are chaotic in their parameters, which is worth knowing before comparing two runs. The
unfolded and folded ff runs differ by 2·10⁻¹⁰ in the band table, and their tracking bandwidth reads 2.81 and
2.18 MHz with the same seed (model bench at ff, d32dae6 against c35e6e0), because a different bang-bang sequence draws another sample of the calibration's
wander (`cal_wander`). Any change in the last digits of a block figure therefore moves these rows within that
spread.

`make model-sigma` reruns the tracking rows with σ_e forced, from the parameters of the last model bench run at
each corner (`benches/model_sigma.py`, about 10 CPU-seconds a corner, outside CI). It scales the DCO's walk and
flicker and the detector's noise together until the quiet run reads the σ_e asked for, then reads the
bandwidth with the calibration on, and again with β held at its reset value of 0.25 LSB. The calibration holds
the bandwidth at 1.95 to 2.50 MHz and the peaking under 0.7 dB over σ_e from 0.25 to 0.7 ps, where a fixed β
moves it by a factor of about three (model bench at c35e6e0, then `benches/model_sigma.py` on its parameters):

| corner | σ_e (ps) | β (LSB) | bandwidth (MHz) | peaking (dB) | bandwidth at β = 0.25 held (MHz) | peaking at β = 0.25 held (dB) |
|---|---|---|---|---|---|---|
| tt | 0.25 (read 0.254) | 0.164 | 2.36 | 0.34 | 5.08 | 0.39 |
| tt | 0.70 (read 0.691) | 0.345 | 2.02 | 0.52 | 1.68 | 0.66 |
| ss | 0.25 (read 0.253) | 0.166 | 2.22 | 0.33 | 4.51 | 0.40 |
| ss | 0.70 (read 0.705) | 0.383 | 1.95 | 0.43 | 1.61 | 0.66 |
| ff | 0.25 (read 0.254) | 0.158 | 2.50 | 0.32 | above 6.5 (the highest tone) | not read |
| ff | 0.70 (read 0.711) | 0.320 | 2.13 | 0.61 | 1.77 | 0.59 |

The tracking gear's gain rests on K_F at 4.000 GHz, which does not depend on the band that holds it.
`tests/test_model.py` checks that the model's table keeps K_F at 4.000 GHz within 10 % across the bands that
the three corners select (11, 17 and 22 with the typed-in sets). In the model bench the fine step at 4.000 GHz
is 95.6, 87.5 and 113.5 kHz at tt, ss and ff (CI run at 286ebb2), a spread of the varactor with the corner that
the calibration takes out.

`iq` (`benches/iq.py`) runs `qdco` on transistors with `cgm_bias`, `tail_dac`, the four buffers, 16 samplers
and the routes of `pll.spice`, the divider and its dummy, the amplitude detectors and the two sequence detectors, with
the codes tied to the rails. The tail code (4, 7, 2, 4 and 4 at tt, ss, ff, sf and fs) comes from the
sequencer's search run once on this deck, and the coarse code is checked to run within 2 % of 4 GHz. Each of
20 samples carries its own mismatch. Seeds 1, 8 and 15 are kicked an eighth of a cycle toward the wrong
sequence and print how many cycles Q led. The run halts every 2 cycles and stops once two successive 8-cycle
windows agree within 0.05°, with 56 cycles as the most (88 after a wrong kick, since the phases ring at ff once
the tanks have reversed), at 25 steps a cycle. Read over the same window and in the same start state, 25 steps
kept every phase within 0.013° of 40 steps at tt and ff, and 40 steps had kept them within 0.01° of 100. It also
prints the lowest and highest level of qlag over the window. It fails if any phase moves by
more than 0.1° between the two halves of the last window. The deck uses KLU and starts its operating point with
gmin stepping, because the direct attempt failed on it.

`logic` (`benches/logic.py`) runs `aitq_logic` in Icarus closed around the phase-domain model through cocotb
(`aitq/closed.py` and `tests/cocotb/closed_cases.py`): 621 cases of cold start, hops at band edges, pinned and
saturated integrators, HOLD, MANUAL, relock, REF stopped after lock and during the band search, the 100 MHz and
150 MHz references, cold starts with BETA_TRACK at each end of the clamp, and calibration with REF jitter. It then runs the reset test on
the RTL and on the Yosys netlist.

`cbank` (`benches/cbank.py`, in `signoff/cbank.toml`) holds every tank node at 0.45 V, drives each alone at
4 GHz with the other three held, and reads its capacitance at each of the 32 codes from Magic's
capacitance-only extraction. It prints the largest difference between a node of the I tank and its mirror in
the Q tank.

The `bbpd_ref` deck times e against the sampling REF edge (4.1 to 4.3 ns against the logic's 5 ns), a short
row that the retiming fault fails. The block benches `bbpd`, `clkbuf`, `div2_cml` and `div16_tspc`
have no rows of their own, so CI does not run them. `make crossings` runs the block benches, `dco` and two `iq` samples at the range crossings
(slow and cold, fast and hot at low supply, passives against devices) and writes `doc/crossings.md`. `doc/failures.md` lists what broke on the way.
