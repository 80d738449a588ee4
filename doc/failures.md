# Design failures

Each entry gives what failed, its cause, and the fix. They are in the order they were met.

## Loop and benches

**Behavioural oscillator never moved its phase.** The behavioural DCO integrates its frequency error on a
capacitor with a large leak resistor. The operating point balanced the integrating current against the leak,
so the phase sat at a large constant and the first behavioural loop drifted open-loop. The integrating source
is now off at the operating point, so the phase starts at zero.

**Bang-bang detector built of XSPICE gates had a dead zone.** An `adc_bridge` sees a crossing only at a time
point, so the behavioural detector flipped anywhere within a 5 ps step and the loop wandered inside that
window with long runs of one sign. The lock detector never passed. The settling run now uses the transistor
`bbpd`, and only the oscillator and dividers are behavioural.

**The whole deck's operating point did not converge with the logic in the loop.** With the `d_cosim` bridges
closing a loop through the divider and detector, gmin and source stepping failed and ngspice fell back to a
transient operating point that ran for more than 10 minutes. The same deck with the codes as fixed levels
converges in 3 s. The loop bench now takes that operating point as `.ic` lines and starts the run with the
logic under `uic`. The simulation wrapper of the logic holds its outputs at the presets with the bias on until
the presets are loaded, so the bias enable has no glitch at the start.

**The first loop cycle after a preset start used the acquisition gains.** The filter registers its
gains, so a gear takes effect one REF cycle after the gear register changes. From a preset start the sequencer
set the start gear only when it left the bias wait, so the first loop cycle ran with gear 0 (β = 32, α = 2) and
knocked the integrator 2 LSB off its preset. In tracking gear that error was beyond β and the phase ran away.
The sequencer now holds the start gear during the bias wait. `tests/rtl/tb_preset_start.sv` starts in
tracking gear with DIV early and fails on the old sequencer.

**Tracking gear could not hold after a 25 ps phase step.** With 32 cycles in each gear, the phase settled in
gear 3 within 130 ns, but the integrator had moved during the step (about 0.5 LSB from α/β = 1/32, and 2 LSB
more from the gain fault above) and gears 4 to 6 (α = β/256) had no time to take it back. In tracking, β = 1/4 LSB cannot hold a 0.5 LSB error, so the phase
ran away at about 0.2 ps a cycle and lock never came. The integrator's time constant is β/α, which is 128 to 256
REF cycles in these gears. The phase-step run now dwells 112 cycles in each gear. The default dwell of 32 cycles,
and the 2 µs that the plan gives to the gear steps, must be checked against this time constant by the model's
cold start (pending).

**The transistor check run started 14 MHz off its preset.** The open-loop runs that chose the codes
read the frequency 12 to 25 ns after the tanks were kicked. The swing overshoots to about 0.64 V and settles
to 0.43 V (tail code 9, tt) over some 50 ns, and the frequency rises by about 14 MHz meanwhile. In the ten-cycle
run the phase error grew by 22 ps a cycle although the code moved the right way, and one DIV period counted 33
tank cycles during start-up. A kick scaled to the settled swing did not help, and neither did starting vbt and
the tail nodes at their settled means, so the slow part is not in those nodes alone. The bench now lets the DCO
run 60 ns with the codes held before REF and the divider start, reads frequency over the last 16 ns of that
time, and counts tank cycles only in DIV periods after the loop has started.

**Lock chattered at ss.** In the settling run at ss the phase held within 2.5 ps in tracking gear, but the
integrator was still settling, so the sum of e over a window sat near the threshold of 16 and `lock` came and
went every few windows. It was never held for the two windows the bench asks. The lock detector now keeps lock
until a window reaches 1.5 times the threshold, and `tests/rtl/tb_lockdet.sv` checks both sides.

## Blocks

**Q-leading mode survived at ff.** With a coupling lag of atan(m), about 21°, a kick toward the wrong sequence
was still running 38 ns later at ff. The coupling resistor was raised to give about 35° of lag. Every corner
now returns to Q lagging within 5 to 15 ns, and the amplitude rose by 4 to 6 %.

**Coarse-bank switch drains were not lifted.** The lift resistors of the off switches were first tied to the
code pin, and the kit buffer driving it settled at 0.35 V. A second inverter in the bank now drives the lift
resistors.

**Peak detector clamped at vdd.** DC-coupled to the tank, the follower gate reached vdd + A and held `vpk` at
vdd. The tank now reaches the followers through small coupling capacitors, with the gates biased at 0.65 vdd.

**Fine code missed timing at the slow corner.** With the code computed in the same REF cycle, a quick timing
check on the kit's slow library gave −2.2 ns from the integrator through the ΔΣ to the code. A register on the
fine code fixes it, and the latency is now one REF cycle, within the 1.5-cycle budget.

**Cold start in the logic bench did not converge without a divider reset.** Acquisition started at an
arbitrary DIV phase. The sequencer now resets the divider for one REF cycle after band search, after a hop and
on relock, and releases it on a REF edge.

## Detector and divider

**The StrongARM front end parked its outputs.** Without a short between the input drains, a DIV edge that
arrived during regeneration switched one input device off and left that side with no pull-down, so the outputs
sat at 0.57 and 0.93 V for about 700 ps at tt. An always-on short NMOS between the input drains fixed it. A
latch pair from the outputs straight to the tail, tried first, discharged both outputs together and slowed the
decision to 140 to 200 ps. A longer short (l = 1 µm), tried to lower the noise, brought the parking back at ss.

**The SR latch gave the detector hysteresis.** A NAND latch directly on the front end's outputs loaded them by
a capacitance that depended on the stored state, which moved the flip by 2.7 ps between sweeping up and down at
ss. Kit-size inverters ahead of a NOR latch brought it to 0.1 ps or less.

**Detector sweeps stopped at REF breakpoints.** Under default tolerances the sweeps ended in "timestep too
small". The detector decks set `reltol=1e-4` and `chgtol=1e-16`.

**The divider's first `.ic` broke the operating point at ff.** Starting the latches 0.1 and 0.4 V below vdd made
the operating point fail. A small imbalance about the balance point (vdd − 0.17 V and vdd − 0.20 V) converges at
every corner. Note that the CML-to-CMOS stage loads the slave latch unequally, so the divider also left balance
without any `.ic`.

## Logic

**The LFSR's first window was correlated.** Started from 1, the 15-bit LFSR gave a lag-one autocorrelation of
128 in the first 512 cycles, which the fast calibration phase read as loop gain. It now starts from 0x4ee5.

**Lock dropped while the phase held.** In tracking gear a 32-cycle window of e summed to 24 to 32 in 2 % of
locked windows, so 58 of 423 logic-bench cases lost lock with the phase within 1 ps. Once locked, lock is now
held on the Johnson phase and saturation alone.

**Acquisition was left too early.** A ringing loop balanced a single window at its zero crossing (cold start at
ss with the target at 4010 MHz, start phases 1, 2 and 7), and the loop never locked. A gear is now left after
two quiet windows in a row, with the Johnson phase checked as well as e.

**A refused hop re-pinned the integrator.** The divider restart after a refused hop started DIV late, which
pinned the integrator again until the sequencer failed (the end-code case at fine 480 from gear 0, and an
overshoot case at ff). A refused hop no longer restarts the divider.

**A repeated band search started in the wrong gear.** A search after a timeout started in the preset start gear
(tracking) and never locked. It now starts in acquisition.

**The calibration missed timing.** Its compare and clamp made an 11 ns path on the slow library before layout.
They are pipelined, and the new β takes effect two REF edges after a window ends.

**Lock held with REF gone.** Every flop ran on REF, so with REF stopped `lock` stayed high and `lol` low (50 µs
in a run around the model). A REF-activity check on DIV now clears `lock` and sets `lol` within 96 ns.

**A resume after HOLD stalled with the wider clamp.** During a long HOLD the phase drifted by 128 ps, and while
the loop slewed back the calibration's windows pulled beta from 0.25 to 0.16 LSB, which slowed the pull-in
(16.8 ps still left 20 µs after HOLD). After HOLD in tracking gear the calibration now judges no window until
two quiet windows come in a row.

**A HOLD case ended its waits early.** It used its loop index as the `$urandom` seed, which ended its 400-cycle
and 5000-cycle HOLD loops after a cycle or two. They now run their full length.

## Oscillator and its bench

**Runs chained in one ngspice session started from a stale state.** One centre tap began at 1.32 V, swings in
the coarse sweep ranged from 0.01 to 0.65 V, and one band read Q 154° behind I. The dco bench now resets the
circuit before every run and sets every code again, because `reset` undoes every `alter`.

**The comparator was too slow for the trim trials.** `amp_cmp` took 10.6 ns to decide a 20 mV step, so 16 ns
trim trials read low with the detected peak 35 mV above `vref`. Shorter loads and 20 µA stages bring it to 2 ns.

**The fine span was short at ss with the top-biased core.** With a 0.20 µm unit, band 29 spanned only 1.35
coarse steps at ss. The tank sits near 0.5 V, so the varactor channel forms over part of the cycle only, and the
larger swing in the top bands flattens C(V) further. A 0.24 µm unit gives 1.61 at ss, with fine_step at or below
153 kHz at ff.

**The fine span fell short again on the drawn banks.** Taking the estimated wire loads out of the bank's
schematic removed about 1.5 fF from each unit's drain, so the coarse step grew and the span at ss fell to 1.46
(dco bench on the schematic at ss, signoff sim at 75ae5f1). The drawn drains carry 5.7 to 17 fF of wiring, which
brought it back to 1.52 on an early extraction, but re-centring the band (next note) moved it to 1.47 (signoff
sim at 8ec8737, extracted banks). A 0.28 µm fine unit then gave 1.71 at ss, but it raised the fine step by 16 %
at ff, where the calibration already held β on its lower clamp of 0.2 LSB, so the model's tracking_bw at ff
rose to 4.21 MHz against 4 (signoff sim at 1b26a67, reverted). We shrank the coarse unit instead, from 36 to
33.75 fF: the open switch's drain, some 30 fF, stays in series with the MIM, so the coarse step falls by more
than the MIM does. That gives 1.67 at ss, with the largest fine step at 158 kHz at ff and
tracking_bw at ff at 3.91 MHz (CI run at 6d906a8).

**The drawn banks lowered the top band at ss.** On an early extraction with the fixed MIMs at 12.94 µm the dco
bench put band_high at 4.135 GHz at ss, against 4.255 on the schematic with no wire loads (signoff sim at
a8a980d). The extraction adds about 61 fF to each tank node with every switch on and 126 fF with every switch
off (`cbank` bench at tt, signoff sim at 8ec8737): the TopMetal1 tank runs, the bottom plates' own load, and the drain risers. The fixed
MIMs went to 12.34 µm, which put band_high at 4.246 GHz at ss and band_low at 3.743 GHz at ff (signoff sim at
8ec8737), and 4.256 and 3.792 GHz with the 33.75 fF coarse unit (CI run at 6d906a8).

**The amplitude threshold was too high.** The comparator tripped near 0.55 V of swing. The `vref` divider was
lowered to 0.75 vdd, which moves the trip to 0.30 to 0.35 V, because the peak detector passes about half the
swing.

**Codes stepped within one run read the wrong frequency.** To save CPU time we tried stepping the codes through
one transient. A reading 2 to 4 ns after a code change was 1.7 MHz off its own run for a one-bit coarse change,
and 10 to 19 MHz low for several ns after the carry from code 15 to 16. A run held at coarse 15, fine 511 for
30 ns still moved by 1.7 MHz between 3 ns and 25 ns. The bank keeps state for over 10 ns (the lift rail of the
open switches is the likely slow node, not yet checked), so each coarse code keeps its own start, and the dco
bench stays at 10 to 12 CPU-minutes a corner.

**The tail's gate and the lift rail settled for tens of ns.** One diode unit against about 8 pF of tail gates
gave `vbp` a time constant of 8 to 17 ns over the codes, and the resistor-divider lift rail, about 30 kΩ
against 0.6 pF, recovered from the drain steps in over 100 ns on the extraction, so the check pair's DIV period
drifted by −4.2 to −5.4 fine LSB. Five diode units at five times the current (1.7 to 3.6 ns) and a follower for
the rail (0.4 to 1.5 ns) bring the start drift under one LSB. With the divider the bit-4 drains had stayed near
ground, where the open switches rectify the swing. With the follower they charge, but through the cells' 20 to
82 kΩ lift resistors, so a coarse step in a running DCO still settles over tens of ns (`dco_coarse_step`).

**The oxide walk skipped lines.** It read only devices under `qdco`, and it skipped every line with a `$`
comment without a word. It now reads all 511 thin-oxide devices of the dco deck and fails on a cell it cannot
read. The worst device is a `div2_cml` latch node at every corner.

## Model bench

**The tail node's ISF mean read as zero.** Charge kicks on the tail node read its ISF mean as −0.026 ± 0.033
at ss, statistically zero, because a kick there moves the amplitude, which relaxes over many cycles. That
tripled the tail-flicker estimate and failed dither, cold_lock and the reference-jitter rows at ss. The mean
now comes from a dc pushing run (50 µA into the centre tap, two copies sharing every time step).

**Jitter-transfer tones drove the loop into slewing.** Equal tones of 0.15 ps made the bang-bang loop slew, so
tracking_bw read about half its linear value. Equal tones of 0.05 ps lost the low tones in the DCO's flicker and
read 1.08 dB of peaking at ss. The tones are now 0.05 ps above 1 MHz, growing as 1/f below.

**The calibration's target assumed one cycle of latency.** The count target of 129 was worked out for a
2.5 MHz loop on the short model. With two cycles of latency the −3 dB bandwidth rises about as the target to the
power 1.5, and 129 read 3.72, 3.79 and 4.40 MHz at tt, ss and ff. A target of 90 puts the nine tracking cases
(0, 0.5 and 1 ps of REF jitter at three corners) at 1.43 to 2.96 MHz at the bench's seed (model runs at
b6785fa).

**The short calibration windows made a random walk.** A probe with a target of 105 read 1.44 MHz at ss. A
512-cycle window holds about 11 counts of signal against a spread of about 23, so the twelve short windows
stepped beta by a quarter almost at random and left it near 0.10 LSB, from where the long windows climb by at
most 6 % in 33 µs. With the wider clamp there was room for that walk. The short windows are now off at reset
(CAL_FAST = 0). Cold lock ends before the first long window, so it does not change, and beta starts from
BETA_TRACK.

**The retiming fault hid behind the wider clamp.** With the detector's retiming flop on the wrong edge the
latency grows by a cycle, and beta now runs to 0.6 LSB and holds the bandwidth with 0.5 ps of REF jitter at
1.29 MHz, inside its row. The peaking shows the fault (1.38 dB against 0.39), so the fault is aimed at a tt
twin of the peaking row (model bench with the patch at 478e3be).

**The model bench's cold starts lost their DIV clock.** Once the REF-activity check ran on `ph0`, the logic
bench's harness (`closed_top`) drove DIV as a clock, while the model bench still built `aitq_logic` as the top,
and its cold starts crashed. They now build the same harness.

## Loop bench

**The check pair read its first correction on a passing code.** On the drawn banks the ss pair starts at
fine 391, and the early run's step from 407 to 375 passed through 439 and 503 for 0.54 ns while the heavily
loaded bit-7 line fell. Read 0.5 ns after the split, the first corrections came out as −47.5 and +47.5 LSB and
the pair failed its ±16 LSB check (signoff sim at 5ad045d). The bench now reads them 2 ns after the split, well
before the next REF edge, and the ss pair gives ±16.5 (CI run at 6d906a8).

**The fit deck ran slow.** Runs without the logic ran 0.3 to 0.45 MHz low, because the logic's input bridges add
time points (53 against 51 a cycle) and so change the trapezoidal pull. The fit now runs on the check deck
itself.

**The loop's latency is two REF cycles.** From the sampling REF edge to the fine bank's change the check pair
measures 16.25 to 16.47 ns, not the 1.5 cycles or less that the plan states, because the retiming flop, the
filter register and the ΔΣ register each take part of a cycle. Our rule for the calibration lag first added one
cycle to the latency rounded up and asked for D = 4. The RTL's indexing needs the latency rounded up, D = 3,
which the model confirms (D = 4 settles with about 20 % less bandwidth at tt).

**The model ran a cycle short.** The model bench took the detector's lag plus a typed 0.5 ns, 8.5 ns, and its
plant took a REF cycle off for the logic's register, while the pair measured 16.3 ns. The model's latency is now
built from block runs (detector lag, the RTL's register cycle counted in Icarus, and the kit buffers into the
fine banks on transistors) and reads 16.11 ns at tt, 0.23 ns from the pair (loop bench at 3fec967). With it the
tracking bandwidth at ff read 4.40 MHz against 4 (model bench at 478e3be), which the next note mends.

**Both runs of the pair took a common first step.** The release edge samples a held DIV, so both runs take a
common +β step one cycle before they split. Each run's first correction is read from the middle of the split
codes.

**The detector's kickback moved the measured start errors.** The regenerative detector kicks back on its REF
and DIV pins, which moved the start errors to +20.3 and −12.6 ps for a ±15 ps placement and raised the slope
ratio from 0.98 to 1.11. REF is now timed at its buffer's input, and the start errors are held only to their
signs.

## Clock buffers

**Buffer mismatch sets the I/Q error.** With the tanks within 2.9° of quadrature, the buffered clocks were 1.0
to 10.9° off in the iq bench. The first buffer took about 185 ps through six stages, and mismatch spread that
by about 2 ps sigma. About half came from the first plain inverter after the self-biased input stage, whose slow
input edge met a trip point that was not self-biased. Two more AC-coupled, self-biased stages ahead of the
driver brought the delay to about 142 ps and the spread to about 1.4 ps sigma, which moved 4 of 20 samples at tt
under 3° but left the worst at 10.35°. The first stage still drives rail to rail, so its self-bias cancels only
part of its offset. The row stays open.

**Buffers lost edges at ss.** Duty-cycle distortion grew through the old driver chain at 1.14 V and 125 °C until
the last stage swallowed the pulse. With the self-biased stages the duty cycle stays at 55 to 58 % at ss and
every sample keeps its edges.

**The third buffer still misses the I/Q row, by less.** An AC-coupled NMOS CML pair with resistor loads and a
1 mA tail from `ib` replaced the rail-to-rail first inverter, and three AC-coupled, self-biased CMOS stages
follow it. The delay spread fell to 0.66 ps sigma at tt and 0.53 ps at ss (clkbuf block bench, 20 samples of
8 buffers) and the worst I/Q error to 2.8 to 3.7° over the five corners, but four corners still have one to
four samples over 3°. About half of the spread's variance is the kit's length mismatch, which is drawn once
an instance whatever its width, so the CMOS stages are now built of many small instances. Each buffer input
now loads its tank node by about 20 fF, against 8 fF before, which took 26 MHz off fmax at ss.

**Plain inverters after a self-biased stage skewed the edge.** Used as the pre-driver and then as the driver,
a plain inverter met the slow edge of the stage before it at its own trip point. As the pre-driver it raised
the spread from 0.8 to 2.7 ps at tt, and as the driver it gave 3 to 4 ps at ss. Every CMOS stage is now
AC-coupled and self-biased.

**The iq bench read a ringing phase at ff.** After a wrong kick the phases at ff ring for some 50 cycles once
the tanks have reversed, and 60 cycles of settling left 0.12° of drift between the window's halves with the
new buffer. Settling was then 48 cycles after a right kick and 80 after a wrong one, at 40 steps a cycle. The bench now
halts every 2 cycles and stops once two 8-cycle windows agree within 0.05°, with 56 and 88 cycles as the most,
and only seeds 1, 8 and 15 of a corner are kicked the wrong way. At ff a right-kicked run still needs 34 to 46
cycles (iq bench at 8e6c10d).

**A halt on time moved the phases.** Halting the iq run with `stop when time > t` cuts the step and
restarts it at a tenth, which moved tt seed 1 by 0.07°. The bench halts with `stop after` a count of time
points, which keeps the steps of one unbroken run, and with the stop rule off it printed the old bench's
figures exactly.

**The kick direction moved the tt reading.** Turning a sample's kick changed tt samples 3, 5, 7 and 8 by −0.24
to +0.30°, though each state read flat for over 50 cycles. The start leaves the divider pair and the dummy
detectors in one of two states (on tt seed 3 the dummy divider followed the divider by 33° of its cycle after
a right kick and by 213° after a wrong one). The wrong-kicked seeds are therefore fixed, and the question of
which state the lanes see is open (`iq_start_state`).

## Dco bench run time

**Early coarse windows flattered the fine span.** Read from 1.2 ns after the kick, the spans came out 4 % high
at tt, and stronger or shorter kicks did not help (code 31 stayed 10 MHz high at 1 ns). The lift rail, the
divider's input bias and `vbp` recover from the tank's common-mode drop at start (the lift rail fell from
0.69 to 0.63 V over 3 ns at code 31). We kept about 2.4 ns of settling before the window.

**Windows set from a time read two runs up to a period apart.** While the band drifts 1 to 2 MHz a ns, a
window that starts at a fixed time can begin on a different cycle in two runs, and one tt fine step read
41 kHz instead of 107 kHz. Windows now count rising crossings from the start of the run.

## Range crossings

**The fine span is short at slow and cold.** At ss, −40 °C, 1.14 V with wcs passives the fine bank spans 1.35
of the largest coarse step (1.61 at ss hot), and 1.357 in the second run at 177a9e4. The fine step falls to
99 kHz there while the MIM coarse step does not shrink with it. Not mended yet.

**The second buffers did not settle at slow and cold.** At ss, −40 °C the AC-coupled, self-biased stages of the
second buffer had not settled after 160 cycles, with the Q clock's duty at 0.37 and still moving, while the
tanks stayed within 0.6°. The rhigh feedback resistors, higher when cold and at wcs, and the weak slow devices
near their trip point are the likely cause. A second `make crossings` run at 177a9e4 on the third buffer met the
I/Q row in both samples at the other three crossings (worst 2.74°), but at ss and −40 °C the phases still moved
by 0.585° between the halves of the window after 80 cycles. Not mended yet.

**The divide-by-16 deck lost its operating point at slow and cold.** At ss, −40 °C the deck's operating point
failed in gmin and source stepping. The flops' dynamic nodes are held only by leakage while `ck2` is low. With
`rshunt` set the divider divides by 16, so the deck needs a defined start for those nodes.

## OpenROAD flow

**The detector's sign reached the sequencer too late.** The detector retimes `early` on the falling edge of
REF, so it has half a period. In the first stock run the sequencer's pinned count and gear windows and the lock
detector's window sum took it through up to 4.4 ns of logic, and 60 endpoints missed setup by up to 0.92 ns at
the slow corner. The sequencer and the lock detector now take e and the clamp flags through one more flop on
REF (their decisions come one cycle later, which the bit-true model copies), and only the filter's final
select uses `early` within the half period.

**The calibration's count was next.** With that fixed, the calibration's count (`early` compared with the
dither history, then a 14-bit increment) closed with 0.03 ns to spare. Both the count up and down now come
from the registers, and `early` only selects one, as in the filter.

**The flow's first run was slow.** The stock run of 7,486 cells took 26 CPU-minutes on a shared machine, 15.5
of them in detailed routing. Synthesis for area (ABC_AREA) cut the cells to 7,155 after synthesis, and with the
shorter early paths the repair added fewer buffers. The second run took 17.3 CPU-minutes.

**The loop plot read the wrong columns after the supply split.** With five supply domains the check pair
writes five currents where it wrote one, and `make plots` stopped on the loop bench's waveform file (347,688
numbers, not rows of 28 columns). The plot generator now counts the columns from the number of domains.

## Start-up time, clamp floor and model bench CPU

**The slowest cold start waited in tracking gear for balanced windows.** At tt the start from DIV phase 0 took
15.58 µs, 4.6 µs of it in tracking gear, against 1.0 to 1.8 µs for the other three (model bench at edbe495,
reproduced from the CI run at 2c18dcf). Its cycle records, rerun in Icarus from the bench's parameters, showed
the phase error within 1 ps all that time, while the window sums of e swung between −20 and +30 of 32. The
lock detector asked every window of a run to balance (sum below 16), and in tracking gear the loop's steps are
smaller than the DCO's wander, so about half the windows failed and four in a row took 18 windows. Only the
first window of a run must now balance. The later ones are judged, as after lock, on `sat` and on the Johnson
phase. The same start then locks at 12.51 µs, and the model bench at c35e6e0 gives 12.00, 11.74 and 11.23 µs
at tt, ss and ff for the slowest of four starts, against 15.58, 12.26 and 11.23 µs before. The logic bench
keeps 0 failures in 624 cases, and its slowest cold start is 12.74 µs.

**Cold lock at the clamp floor with the calibration off.** With β held at 0.1 LSB and the calibration off, ss
did not lock in 20 µs in the logic bench runs at e6cae5a. Rerun at edbe495, where the sequencer and the lock
detector take e one REF cycle late, the case locks at 17.63 µs at tt, ss and ff. With the lock detector above
it locks at 11.23, 12.00 and 11.23 µs, the same as with the calibration on. The logic bench now runs it at
every corner (`cold_beta1638_*_nocal`).

**The model bench's CPU was in the clock buffers.** The clkbuf's CMOS stages are split into many equal
instances so that the kit's length mismatch averages out, which gave each tank copy about 180 transistors of
buffer out of about 390. The model bench draws no mismatch, so it now folds the kit transistors that sit in
parallel into one instance with their `m` summed (35 instances a clkbuf netlist). Side by side at ff the ISF
deck took 80.3 against 114.5 CPU-seconds, with waveforms within 3 nV on the same time points. The bench took
4.56, 4.69 and 5.03 CPU-minutes at tt, ss and ff at c35e6e0 (5.01 in a second ff run), on a machine loaded to
8 to 12 with other work, against 5.81 at tt and 5.94 at ff before the change under the same load. So ff is
still at the 5-minute budget on a loaded machine, and a CI run must show where it lands. Every block figure agreed within
4·10⁻⁶, but the tracking rows moved within the calibration's wander (bandwidth at ff 2.81 against 2.18 MHz),
because a change of 2·10⁻¹⁰ in the band table draws another bang-bang sequence.

**The KLU solver did not help.** The ngspice here is built with KLU but runs Sparse 1.3 unless asked. The
folded ISF deck at ff with `.options klu` took 90.1 CPU-seconds against 80.3 with Sparse 1.3 (run at
different times on the loaded machine), so the bench keeps the default solver.

## Fine span at the slow cold crossing

**The crossing read the span before the DCO settled.** The dco bench reads each band from rise 11, while the
swing and the tank's common mode still settle. At ss, −40 °C, 1.14 V with wcs passives the span over the step
keeps falling after that. With the 0.28 µm unit at tail code 6, the top band read 1.773 steps from rise 11 and
1.726 at 31 ns, and bands 23 and 24 read 1.610 from rise 11 and 1.580 at 22 ns (scratch ngspice runs on the
fine bench's ss_cold deck, extracted banks). The fine bench now reads the settled span from rise 40, which is
within 0.2 % of the 22 ns value for bands 23 and 24.

**On the drawn banks the worst band is not the top one.** The crossing at 177a9e4 ran on the schematic banks
and pointed at band 31. On the extracted banks at ss_cold the least span is in band 23, over the step from 23
to 24 (1.609 steps, with band 27 next at 1.64 and the top band at 1.78; dco bench on the 0.28 µm unit, run on
the working tree just before 9cc20f1). The steps where coarse bits 0 and 1 turn off are about 10 % larger
than their neighbours. The settled span row therefore reads bands 23 and 24.

**A 0.24 µm unit is short there once settled.** Bands 23 and 24 spanned 1.360 of the step between them from
rise 40 and 1.383 from rise 11 (scratch runs, extracted banks). At 0.28 µm the `fine_span` bench reads 1.584
settled and 1.617 from rise 11, and the dco bench's fine_span at ss_cold is 1.609 (signoff sim at d819039 and
just before 9cc20f1). Tail code 5 gave 1.583 from rise 40, the same as tail code 6, so one code of trim
offset does not move the figure.

**Switching the fine bench by corner name broke signoff sim.** The first version ran the span runs in place
of the steps whenever the corner was ss_cold. Because signoff sim judges every row of a bench at the corner
asked for, it then exited 1 at tt, ss and ff (no settled_span_steps) and at ss_cold (no fine_step_max_khz)
(fine bench at 9cc20f1). The span runs now sit behind `--span`, in a `fine_span` bench entry of their own.

**The wider unit costs fine step and some fmax.** At 0.28 µm the dco bench reads fine_step 147.6, 141.8 and
186.6 kHz at tt, ss and ff and fmax 4.228 GHz at ss, against 4.256 on the 0.24 µm unit (signoff sim at
d819039). The fine bench's largest step is 155.6, 170.4 and 194.9 kHz at tt, ss and ff, and 198.1 kHz at
ff, 125 °C, 1.14 V with bcs passives (signoff sim at 9cc20f1 and d819039). The model bench at ff keeps
tracking_bw at 2.27 MHz, with calibration on its own jitter at β 0.149 LSB (signoff sim at d819039). The
earlier 0.28 µm attempt at 1b26a67 read 4.21 MHz there, on the 36 fF coarse unit and an older model bench.

## Coupling lag

**A longer coupling lag widened the I/Q spread.** A threshold mismatch in the coupling pair acts as a mismatch
of the coupling ratio m, and its I/Q error goes as about (dm/2m)·cot of the coupling lag. On an earlier
netlist the coupling pair gave most of the tank's error on the worst tt sample, so we lengthened the lag
resistors from rppd w=1u l=2u (about 580 Ω) to l=5u (about 1.35 kΩ) at efdfd3e. Read in the running DCO
(the dco bench's fine deck, zero crossings of the coupling gates against the tank that drives them), the lag
went from 23° to 44° at tt. The earlier estimate of 35° for l=2u was high, and 60° would need about l=9u.
On the present draws the iq bench at tt read a worst of 4.50° (samples 19 and 16 at 4.50° and 4.44°), and
l=3u gave 3.31° (81a86b0), against 2.78° with l=2u on the same draws (edbe495). The tank's own error fell by
up to 0.7° on four samples but grew by 0.8 to 2.2° on samples 5, 10, 12, 13, 16 and 19. The longer lag also
weakens the coupling, because the gate swing falls from 0.77 to 0.45 of the tank's, and the tanks' other
mismatches then count for more. The resistors are back at l=2u. A shorter lag (l=1.5u, b5792ba) gave a
worst of 2.60° at tt, with the wrong-kicked samples leading for 8 to 9 cycles against 6 to 7. At ff it gave
2.65° (sample 4), against 2.80° with l=2u in the CI run at 2c18dcf, but its wrong-kicked samples led for 9
to 11 cycles and settled after 72 to 78 of the bench's 80 cycles, and it took 12.1 CPU-minutes for 20
samples. It is not run at ss, sf or fs, nor in the dco bench, so it stays a trial.

| Lag resistor | Lag in the DCO, tt | Gate swing / tank swing | iq worst at tt | Wrong kicks, cycles Q led |
|---|---|---|---|---|
| l=1.5u | not read | not read | 2.60° | 8, 9, 9 |
| l=2u | 23° | 0.77 | 2.78° | 6, 7, 7 |
| l=3u | not read | not read | 3.31° | 6, 6, 6 |
| l=5u | 44° | 0.45 | 4.50° | 5, 5 (seed 15 timed out) |

The iq runs are `signoff sim signoff/aitq.toml iq --corner tt --samples 20` on the schematic netlist with
the drawn coarse banks, with `-j 2` except the first at l=5u, and every wrong-kicked sample returned to Q
lagging I. At l=5u the lag
read 47° at ss and 43° at ff in the same way, about 2° either side of tt over the rppd and gate-capacitance
corners (wcs at ss, bcs at ff).

**The longer lag cost loop gain and phase noise.** With l=5u the dco bench (efdfd3e) still met every band
row, and the two-core loop gain fell slightly in the Q-lagging mode and more in the Q-leading one. The l=2u
figures come from the same loop-gain decks with only the resistors changed. At l=7u and l=9u the lag reached
52° and 57° at tt, the gate swing fell to 0.29 and 0.17 of the tank's, and the Q-lagging gain at tt fell to
1.38 (l=8u) and 1.36 (l=9u) while the Q-leading gain stayed at 0.91 to 0.92.

| Corner | fmin | fmax | Fine span | Loop gain l=5u, lag / lead | Loop gain l=2u, lag / lead |
|---|---|---|---|---|---|
| tt | 3.631 GHz | 4.344 GHz | 1.88 | 1.474 / 0.916 | 1.500 / 1.012 |
| ss | 3.492 GHz | 4.217 GHz | 1.67 | 1.235 / 0.808 | 1.261 / 0.875 |
| ff | 3.772 GHz | 4.476 GHz | 2.44 | 1.758 / 1.028 | 1.793 / 1.157 |

The model bench at tt (e60b23b, l=5u) gave pn_1mhz_est_dbc = −110.26 dBc/Hz. Its .noise deck does take the
lag resistors in. Rerun with the two rppd replaced by noiseless resistors of the same value, the estimate
at 0.98 MHz falls from −110.05 to −113.64 dBc/Hz, and with l=2u from −110.46 to −113.61 (same bias points and
ISF). The lag resistors are therefore about half of the estimate at 1 MHz at either length, and l=5u adds
about 0.4 dB over l=2u.

**The iq bench timed out under load.** Run with signoff's default parallelism, the iq bench started eight
samples at once on a machine already busy, and the wrong-kicked sample 15 hit its 4-minute limit after 59
of its 88 cycles, though it was back in the Q-lagging sequence within 13 cycles. With `-j 2` no sample timed
out.

## Bias reference noise

**The reference's own noise set the DCO's close-in phase noise.** The estimate at 1 MHz was −105.9, −106.4
and −106.8 dBc/Hz at tt, ss and ff (model bench, CI run at 286ebb2) against −110. `.noise` at the centre tap
(ss, 125 °C, tail code 7) put 88 % of the tail noise at 1 MHz in `cgm_bias`, which reached the tails through
the DAC's sinks and `vbp`. The sinks now take their gate through about 200 kΩ and 5 pF, with the input unit
ahead of the filter. With the start-up measures of the next two notes this gave −111.29, −110.42 and
−111.84 dBc/Hz at tt, ss and ff (model bench at 7797378, extracted coarse banks), with the differential tank
noise at 72 to 89 % of it at 1 MHz. With the dump switches of the last note it is −111.26, −110.41 and
−111.79 dBc/Hz (model bench at 30c91e9).

**The filter alone held the tails back at every start.** With the plain RC the tail current at code 8 was still
92 % low at the end of the sequencer's 1 µs bias wait and 48 % low at the last trim trial, and it took 7.4 µs to
come within 1 % (hand run of a start deck on the schematic at tt, filter without a bypass). Every trim trial
would have seen far less current than its code gives.

**A bypass timed from `ib` alone did not stop the cores at a restart.** A switch across the resistors, held on
by a node that ran down slowly once `ib` carried current, fixed the start (0.5 % low at 1 µs at ss, within
0.1 % at tt and ff). When the bias went off, though, the filter's charge flowed back into `ib` through the
bypass and kept the sense device on, so the tails still carried 28 %, 68 % and 18 % of their current at tt, ss
and ff at the end of the restart's 128 ns off time (against 2 % without the filter). `tail_dac` now takes the
bias enable as its own pin. While `en` is low a switch empties the filter, and the bypass stays on for about
0.4 µs after `en` rises. The tails are then 0.1 to 0.5 % low at 1 µs and 0.2 to 0.3 % on at the end of the
off time, and back within 2 % 320 ns after the bias returns (hand runs at tt, ss and ff, schematic at
7797378).

**A tail code step kicked the filtered gate.** A sink that stopped fell into deep triode, and the change in its
channel charge moved the filtered gate, which then relaxed with the filter's 1.3 µs. From code 8 to 7 the
tail current sat 0.72 to 1.06 % low 30 ns after the step and 0.35 to 0.42 % low 1 µs after it, against under
0.1 % by 30 ns before the filter. In a trim-like sequence (codes 8, 4, 6, 5 and 4, 320 ns a trial) the trial at
code 4 read 2.4 to 3.3 % low, about a quarter of a tail code (hand runs at tt, ss and ff, schematic at
7797378). The idle sinks now run into `vdd` through dump switches, so every sink stays saturated. The step then
leaves 0.004 to 0.10 %, and in `benches/blocks/tail_dac_start.sp` every trial reads within 0.44 % of its static
current (hand runs at 30c91e9, schematic). This costs (15 − code) × 37.5 µA from `vdd_osc`. The dco bench at tt
still meets every row, trims to code 4 and starts with 0.229 V at 30 ns (signoff sim at 30c91e9).

## Block decks, trim wait and comparator offset

**The divide-by-16 deck now starts from its reset state.** The deck gave no operating point at ss, −40 °C
because each flop's `nb` node floats while `ck2` is low and cold leakage is too small to set it. The deck now
puts `.ic` on the eight `nb` nodes at vdd, the state that `rst` forces anyway, and adds nothing to the block.
At ss_cold it divides by 16 with 133.3 ps delay, 0.152 mW and a top rate of 3.3 GHz (`signoff sim
benches/crossings.toml div16_tspc --corner ss_cold` at ddae74c, schematic). The tt, ss and ff figures are the
same as without the `.ic` to every printed digit (100.82, 140.04 and 75.26 ps).

**A 16 ns trim trial read too early.** The tank's common-mode drop at the start pulls the detector's gate bias
down, and vpk − vref then recovers with a time constant of about 20 ns. In a 48 ns tt run code 3 still rose
by 2 mV over the last 8 ns, while the sequencer reads `ahi` 40 REF cycles after the code changes, less two for
the synchronizer (304 ns). We tried three ways to read it there:

1. The whole 304 ns in the DCO deck. A tt trial costs 1.67 CPU-seconds a ns (80 s for 48 ns), so one low
   trial would take about 8.5 CPU-minutes. Not used.
2. A replay: a trial still low at 16 ns (tank swing settled to 0.3 mV) hands its last tank cycle, as twelve
   harmonics, to a deck of `cgm_bias`, both detectors and both comparators, which is read at 304 ns. At 50
   steps a cycle it cost 64 CPU-seconds a trial. Code 3 at tt read −1.79 and −2.23 mV there, where an
   exponential fit to the 48 ns DCO run settles near −1.8 mV.
3. The replay at 16 steps a cycle, with the tail DAC replaced by its own input diode, read code 3 the same to
   0.01 mV in 15 CPU-seconds. The DCO deck's loose tolerances (reltol 1e-2) moved it by 1.2 mV, so the replay
   keeps the default ones. This is the bench now. A trial that goes high in the DCO deck still ends there,
   because vpk only rises during it.

The trim now ends on 2, 6 and 0 at tt, ss and ff (trim runs of 99028a8 through the bench's own functions, drawn
banks), against 4, 7 and 1 in the CI run at 6d906a8. At ff code 1 reads +5.6 mV over the trip, so the trim
lands on the bottom code.

**The comparator's offset is not the largest error.** The amp_offset bench (`signoff sim benches/crossings.toml
amp_offset --corner tt --samples 20` at 99028a8, 160 chains, each of four references with an I and a Q chain)
finds the comparator's input offset at −2.89 mV mean (−2.94 mV without mismatch) with 4.52 mV sigma. The
detector against its reference, vpk − vref at a 0.28 V tank peak, spreads with 8.66 mV sigma. A chain's trip,
referred to vpk, spreads with 9.69 mV sigma. A trial ends on either chain, so a pair trips on the lower of the
two, 5.8 mV early on average and from 22.8 mV early to 9.5 mV late. In 11 of 80 pairs that is more than the
16 mV of one tail code, and in 4 more than 20 mV. The offset can therefore trim the swing one code low, and
at ff, where the trim already sits on code 0, nothing is left below it. Not mended yet.

**The later trim read costs CPU time.** On the same netlists at tt the bench took 10.25 CPU-minutes before the
change (the bench of ddae74c) and 12.08 after it (d45be6c), of which the trim took 2.38 (`signoff sim
signoff/aitq.toml dco --corner tt`, drawn banks, shared machine). The trim's four DCO trials cost about 1.7
CPU-seconds a simulated ns and each replay about 15 CPU-seconds. The lower tail code also moves every figure
that is taken at it. At tt the trim went from 4 to 2, fine_step_max from 127.1 to 110.3 kHz, fine_span from
1.886 to 1.829, vox_max from 1.294 to 1.282 V (at code 3 instead of 5), the settled swing from 0.320 to
0.247 V, start_amp from 0.230 to 0.150 V and loop_gain from 1.66 to 1.34 (both at code 1 instead of 3), and
start_drift from −0.23 to +0.29 LSB. The coarse runs were not made cheaper.

## Clock buffer delay spread

The figures below are pooled sigmas of the eight buffers' delays within each sample of the `clkbuf` block
bench at tt. Runs of 3 or 4 samples were made on uncommitted netlists in copies of the worktree at edbe495,
so they only rank the attempts. Device sensitivities come from nominal tt runs in which one buffer, with one
device group shifted, ran beside an unshifted one.

**A larger first stage alone made the spread worse.** The first self-biased stage moved one buffer by 2.45°
in the review's split, so we gave it four times the device area as twelve instances at 0.26 µm (1 µm NMOS,
2 µm PMOS) and scaled its coupling capacitor to 216 fF and its rhigh feedback resistor to 0.5 × 1 µm. The
delay rose from 139 to 158.6 ps and the spread went from 0.66 to 0.82 ps (4 samples). With every other group's
mismatch off, the stage alone still gave 0.46 ps, where its transistors should have given about 0.15 ps.

**More CML current did not help.** With 380 Ω loads and a 1.5 mA tail to speed the CML edge into the larger
stage, the spread was 0.74 ps (4 samples) at 3.24 mW a buffer, against 2.80 mW before.

**The feedback resistors set a large part of the spread.** Each CMOS stage is biased through an rhigh
resistor from its output to its input, and about 5 % of the output swing comes back through it onto the input
node near the crossing. A 5 % change in one of them moved the delay by 0.19, 0.16 and 0.17 ps for the three
stages. Over 40 draws, rhigh at 0.5 × 4 µm mismatched by 4.1 % and at 0.5 × 1 µm by more, while rppd at
1 × 42 µm mismatched by 0.31 %. With only the three resistors changed to rppd, the old buffer's spread fell from
0.66 to 0.56 ps (3 samples). From the device shifts, the old transistors gave 0.37, 0.25 and 0.26 ps for the
first stage, the second stage and the driver, mostly from NMOS threshold and PMOS length mismatch.

**Larger first stage with rppd feedback.** The first stage keeps the four-times area of the first attempt,
with a 2.7 kΩ rppd feedback resistor (2 × 21 µm). The second stage is twelve instances of 1 µm and 2 µm, the
driver twelve of 1.5 µm and 3 µm, and their feedback resistors are rppd of the old values. The device shifts
give 0.15, 0.19 and 0.19 ps for the three stages. Over 20 samples at tt the spread is 0.345 ps (0.16 to 0.53
ps in single samples), with 159.7 ps of delay and 2.80 mW a buffer (2.33 mA), at d6768c6. At ss the first 4
samples give 0.446 ps (0.53 ps over 20 before) with 188.4 ps of delay. It is still over the 0.25 ps budget. The second stage's NMOS threshold and the driver's PMOS length are now the largest parts.
The bench takes 97 CPU seconds a sample instead of 57 because the buffer has twice as many devices.

**The I/Q row is met at tt and ss with the new buffer.** On the drawn banks at d6768c6, the iq bench over 20
samples gave a worst of 2.37° at tt (sample 19) and 2.32° at ss (sample 8), against 2.78° and 3.25° at 2c18dcf.
Five samples at each corner are still over the 1.5° stretch. The iq bench took 9.5 CPU-minutes at tt and 11.0
at ss on a machine loaded by other runs (0.39 a sample at tt in the last clean CI run). Every deck that holds the
four buffers has 144 more transistors, so the dco, loop and model benches will be slower too.

**The systematic Q error is mostly in the tanks.** Without mismatch at tt (iq bench, `--samples 0`, drawn banks,
d6768c6) the tanks read Q at 90.158° and the buffered clocks Q at 90.124°, Ib at 179.91° and Qb at 269.97°. The
buffers thus move Q, Ib and Qb by −0.03 to −0.19° against their tanks. We have not yet run the schematic banks
to tell whether the tanks' 0.16° comes from the drawn banks' wiring.

## The detector's added noise

**The balance-point estimate read high.** `.noise` at the front end's balance point with REF held high gave
0.35, 0.53 and 0.20 ps rms at tt, ss and ff. At that point the tail is fully on and the input pair sits in
triode, so the input gain is low and the input-referred density (130 nV/√Hz at tt) is high. The decision is
made earlier, while the tail turns on and DIV crosses. The bench now keeps that figure as
`added_noise_balance_est_fs` and gives a time-varying estimate as `added_noise_est_fs` (see the design
notes). Both are estimates, because ngspice devices are silent in transient.

**The single-edge deck does not flip where the sweeps do.** The first version of the impulse-sensitivity
deck put DIV at the sweeps' flip (30.25 ps at the sources, tt) and started from the operating point. The
base run resolved high by 450 ps, so a 0.02 ps DIV shift never moved the outputs by the 20 mV the read
needs (development run from the working tree before 56e2eea, tt, schematic). A secant step on the output
difference did not converge either, because the trajectory is not linear that far from balance: two
steps moved DIV by 1.1 ps and the base run still left balance by 0.157 V at the read time. The deck now
brackets the flip by the sign of the output difference at the end of six runs, four times over ±4 ps,
which leaves DIV within 0.0064 ps of its own flip (31.56 ps at the sources at tt).

**The channel noise read constant along the edge.** ngspice drops the device vectors after the `reset`
that each run needs for its new parameters, and the densities came out as one value at every time. That
gave 85.7 fs at tt with the wrong weights (development run before 56e2eea). Each run now saves them again
after its `reset`. With the densities along the edge the estimate is 91.6, 150.2 and 56.5 fs at tt, ss and ff
(signoff sim bbpd at 56e2eea, schematic), where the balance-point estimate reads 349.8, 526.3 and 204.5 fs
in the same runs. The model bench at tt takes 91.6 fs, and its rows stay met with dither 2.00 ps and rj
0.228 ps, against 1.839 and 0.261 ps in the CI run at 2c18dcf (signoff sim model at 56e2eea, schematic
blocks). At ss and ff the model takes 150.2 and 56.5 fs and every row stays met, with dither 1.92 and 2.36
ps, rj 0.245 and 0.244 ps and tracking_bw 2.17 and 2.23 MHz (signoff sim model at 02bf6cd, schematic blocks).

**The estimate costs CPU in two benches.** The impulse-sensitivity runs (24 to find the flip, 2 for the
base and 79 injections) took 2.2 CPU-minutes at tt and 2.7 at ss. The bbpd bench went from 2.5 to about 5.2
CPU-minutes at tt. The model bench, which characterises the detector at 50 % duty, printed cpu_min 8.40 at
tt against 5.02 in the CI run at 2c18dcf, with a bbpd bench running beside it.

## Amplitude threshold against the settled detector

**The threshold was set on the early reading.** With each trim trial read at 304 ns, the trim ended on 2, 6 and 0
at tt, ss and ff, because `vpk` keeps rising for about 20 mV after the first 16 ns. We raised the replica's gate
in `cgm_bias` and kept it a ratio of vdd next to the detector's own 0.65 vdd. The `rhigh` pair keeps its 133 µm
and 3 µA. Each micrometre moved from `xrvt` to `xrvb` lifts `vref` by 7.4, 6.9 and 7.9 mV at tt, ss and ff
(operating point of `cgm_bias` alone, hand run). At ss, 1.14 V, the gate now sits at 0.90 V.

**0.78 vdd (xrvt l=29u, xrvb l=104u) trimmed to 4, 7 and 2, with ff on the edge.** At tt the dco bench ended on 4
with code 4 at −11.2 mV and code 5 at +8.4 mV (`vpk` − `vref` at 304 ns). At ss code 8 read high at −3.7 mV and at
ff code 2 read low at −3.7 mV. Since a pair trips early on average, ff would mostly have trimmed to 1 (tt from
`signoff sim signoff/aitq.toml dco --corner tt`, ss and ff from the bench's own `trim_search` on the same netlist
and headers, all on the uncommitted change to e46bfca, extracted banks).

**0.786 vdd (l=28.5u and 104.5u) is kept.** The trim ends on 4, 7 and 2. At ss code 8 now sits on the
comparator's trip, whose offset without mismatch is about −7 mV at 125 °C against −3 mV at tt, so ss can fall on
7 or 8. Codes 8 at ss and 2 at ff read the same `vpk` − `vref` within 0.5 mV, so no single ratio gives both a
margin. We kept ff clear of its trip, because at ff a trim one code low leaves only code 0 below it. The `tt`
figures are from `signoff sim signoff/aitq.toml dco --corner tt` at 29c04c7 (device values as committed, the
comment edited after the run), ss and ff from `trim_search` alone at 29c04c7 (extracted banks):

| corner | ends on | code read low, vpk − vref | code read high, vpk − vref | swing after 16 ns, trimmed code |
|---|---|---|---|---|
| tt | 4 | 4, −14.9 mV | 5, +4.7 mV | 0.312 V |
| ss | 7 | 7, −23.9 mV | 8, −7.2 mV (ahi 1.04 / 0.37 V) | 0.303 V |
| ff | 2 | 2, −7.7 mV | 3, +12.7 mV | 0.329 V |

At tt the bench reads tail_code 4, tank_amp 0.320 V, start_amp 0.226 V and loop_gain 1.646 at code 3, vox_max
1.293 V at code 5, band_low 3.633 GHz, band_high 4.344 GHz, overlap 25.3 MHz, fine_step 145.4 kHz and fine_span
2.17, in 14.65 CPU-minutes (2.96 for the trim) on a shared machine. The trim costs about 0.6 CPU-minutes more than
at code 2, because one more trial reaches the replay. `signoff sim signoff/aitq.toml dco --corner ff` at 29c04c7
(extracted banks) ends on 2 with the same trials as `trim_search`, and reads tank_amp 0.322 V, start_amp 0.255 V
and loop_gain 2.047 at code 1, vox_max 1.369 V at code 3, band_low 3.768 GHz, band_high 4.471 GHz, overlap
35.4 MHz, fine_step 189.4 kHz and fine_span 2.81, in 16.24 CPU-minutes. The whole dco bench was not run at ss.

**The offset still moves the trim by one code.** `amp_offset` now drives its detectors at a 0.33 V peak, near the
new trip (`vpk` − `vref` about +1 mV there without mismatch). `signoff sim benches/crossings.toml amp_offset
--corner tt --samples 5 -j 2` at 29c04c7 gives 20 pairs whose trip, referred to `vpk`, is 10.0 mV early on
average with 8.6 mV sigma (21.9 mV early to 9.1 mV late). Against the codes at tt this puts 12 pairs on 4, 6 on 3
and 2 on 5. The bench took 68 to 80 CPU-seconds a sample.

## Clock buffer second stage and driver

The CMOS stages' parts of the clkbuf spread were about 0.15, 0.19 and 0.19 ps at d6768c6, led by the second
stage's NMOS threshold and the driver's PMOS length. We tried two second stages, both with the driver's PMOS
split into 24 instances of 1.5 µm (the NMOS stays at 12 of 1.5 µm, so the drive and the load on c2 are
unchanged). The trials ran in copies of the worktree at 38c2603 with only `spice/clkbuf.spice` changed, with
`signoff sim signoff/aitq.toml clkbuf --corner tt --samples 6 -j 1` on the schematic.

| Second stage | Samples | Spread, pooled | Delay | Power a buffer | Duty |
|---|---|---|---|---|---|
| d6768c6: 12 × 1u/0.13u and 2u/0.13u, 150 fF, 11 k | 20 | 0.345 ps | 159.7 ps | 2.80 mW | not read |
| NMOS only at 2u/0.26u, 294 fF, 5.4 k | 5 | 0.216 ps | 161.0 ps | 3.07 mW | 52.2 % |
| both at 0.26u (2u and 4u), 600 fF, 2.7 k | 6 | 0.171 ps | 174.9 ps | 2.88 mW | 52.6 % |

**The NMOS alone at four times its area cost power.** With the NMOS at 0.26 µm and the PMOS at 0.13 µm the
buffer drew 0.27 mW more for a smaller cut in the spread. We did not look into the extra current, and we
stopped the run after 5 samples once the other trial led.

**The whole second stage at four times its area.** We kept the last trial (698acde). The coupling capacitor
and the feedback resistor are scaled with the gate, so the time constant stays near 1.6 ns and the feedback
still returns about 2.4 % of the output swing at 4 GHz (estimated from the values, not read). The delay rose by 15 ps because the first stage now
drives four times the gate. The buffer has 93 transistors against 81 before.
Over 20 samples at tt (`signoff sim signoff/aitq.toml clkbuf --corner tt --samples 20 -j 2` at 698acde) the
spread is 0.216 ps pooled (0.13 to 0.30 ps in single samples), within the 0.25 ps budget. The delay is 174.9
ps, the power 2.89 mW a buffer, the duty 52.7 % and the input load 18.4 and 21.3 fF on the two inputs. The
bench took 120 CPU seconds a sample (97 to 164) on a loaded machine. We have not run the block bench at ss,
sf or fs on this buffer, so its duty cycle there is not read.

**Sample 13 still misses the I/Q row at sf.** On the drawn banks at 698acde, `signoff sim signoff/aitq.toml iq
--corner sf --samples 20 -j 3 --out build/signoff/iq_sf` read a worst of 3.25° on sample 13 (3.15° on the old
buffer), with 19 samples within 2.61° and three over the 1.5° stretch. The tank error on that sample is
2.05°. The tank's I differential crosses 180.0° apart on its rising and falling edges, so the 1.31° by which
Ib leads is the buffers' own. Taken against their mean, the four buffer delays on that sample are +0.64,
−0.18, −0.27 and −0.20 ps for I, Q, Ib and Qb, so the I buffer alone is late. Over the 20 samples the four
buffers spread by 0.23 ps pooled, and I is on average 0.12 ps later than the mean, which is in line with
the systematic shift read without mismatch at tt. The CML pair, the tail and the first stage of the I buffer come
before every changed device in the deck, so they probably kept their draws from d6768c6 and are the first
place to look. The run took 15.8 CPU-minutes (0.60 to 1.09 a sample), against about 12 before, with other
work on the machine.

| Sample | I/Q error | Tank error | Q | Ib | Qb |
|---|---|---|---|---|---|
| 1 | 0.84° | 0.31° | 89.16° | 179.37° | 269.90° |
| 2 | 1.42° | 0.37° | 89.24° | 179.87° | 268.58° |
| 3 | 1.32° | 1.46° | 91.32° | 179.88° | 271.29° |
| 4 | 1.86° | 1.75° | 91.15° | 179.76° | 271.86° |
| 5 | 0.90° | 0.62° | 90.90° | 179.70° | 270.12° |
| 6 | 1.38° | 1.45° | 91.30° | 180.09° | 271.38° |
| 7 | 2.61° | 1.87° | 87.39° | 179.69° | 267.42° |
| 8 | 0.91° | 1.00° | 89.09° | 180.07° | 269.63° |
| 9 | 0.60° | 0.50° | 90.29° | 179.41° | 270.60° |
| 10 | 1.06° | 0.97° | 90.73° | 179.94° | 271.06° |
| 11 | 1.33° | 1.94° | 91.33° | 179.18° | 271.33° |
| 12 | 0.48° | 0.35° | 89.52° | 179.68° | 269.66° |
| 13 | 3.25° | 2.05° | 86.77° | 178.69° | 266.75° |
| 14 | 1.38° | 1.55° | 88.62° | 180.08° | 268.79° |
| 15 | 1.03° | 0.24° | 90.21° | 180.01° | 268.97° |
| 16 | 0.68° | 0.22° | 90.01° | 179.32° | 269.39° |
| 17 | 0.17° | 0.14° | 89.83° | 179.87° | 270.03° |
| 18 | 0.67° | 0.10° | 89.76° | 179.91° | 269.33° |
| 19 | 1.37° | 0.64° | 91.05° | 180.31° | 271.37° |
| 20 | 0.38° | 0.37° | 89.70° | 179.74° | 269.62° |

## Loop deck with the filtered tail DAC

**The loop deck's start lost its matrix under KLU.** With the sink-gate filter built as four `rhigh` in
series, the loop bench stopped in its first fit run at tt (`doAnalyses: out of memory`, after ngspice warned
that KLU could not create the element that an `.ic` needs). The `.ic` lines on the three junctions between
the resistors were the cause: with them left out the deck ran, and it also ran with the sparse solver. The
filter's resistor is now one `rhigh` serpentine of four legs (`b=3`, 196 kOhm against 195.6 kOhm for the
chain at tt), which has no such junctions, and the loop bench at tt locked with every row met.

## Logic clock-to-output and calibration wander

**The model gave the logic 10 ps of clock-to-output.** The model and the loop deck's co-simulation both took
the logic's outputs as changing 10 ps after REF. On the routed logic each new fine code left the ΔΣ's code
registers through the MANUAL select and reached the fine ports 1.460, 2.310 and 0.975 ns after REF at `clk`
(typical, slow and fast Liberty, clock tree included; flow bench timing on the routed logic of the CI run at
6caacd1). With that path in the latency the tracking rows missed: at the model bench's seed the bandwidth read
6.02 MHz at ss without REF jitter and 4.25 MHz at tt with 0.5 ps (model bench at 7b7068a), and over seeds 1 to
9 thirteen of 81 runs fell outside 1 to 4 MHz, two of them beyond the highest tone. The code landed a fifth to
a third of a cycle into the third REF cycle after the edge that sampled its `early`, so at `CAL_LAG` = 3 each
dither sign had acted for well under a cycle when its sample was read, by a share that differed by corner: the
count read low and β settled high. In the loop deck, d_cosim's own delay set to 1.46 ns left its outputs
unknown until it had passed, so the fit run's divider never left reset. A transport delay inside the
co-simulation's wrapper then scheduled Icarus events ahead of ngspice's time, and at ss a rejected step
reversed time in `settle_open` ("time reversal in Icarus Shim VPI", CI run at 0abd42e). An ideal line of that
length on the analog REF into the logic forced about 83 points a DCO cycle where the runs take 50, and with
trapezoidal steps the DCO then read 1 to 2 MHz apart (fit runs at ff, outside CI). REF now reaches the logic's
clock through a digital delay of the code path, which gives the fit runs the wrapper delay's frequencies to the
last digit.

Two ways were tried and not kept. `CAL_LAG` 3 with a lower target (70 and 78) left ss at 3.47 and 3.77 MHz on
average over nine seeds, with two and four seeds above 4 MHz, since a lower target cannot undo a share that
differs by corner. `CAL_LAG` 4 with targets of 100 to 150 raised the bandwidth with the target and put one to
eight of nine seeds a corner above 4 MHz (model runs on the fitted sets of the CI run at 6caacd1). `CAL_LAG` 4
with the target left at 90 was kept. Its code path of 6caacd1 still put acquisition at ss close to an edge: 10
of 16 cold starts at ss hopped a band and the slowest took 17.91 µs against 11.23 before, and 0.4 ns less
latency removed every hop (cold starts in Icarus on the model bench's fitted sets, outside CI). So the fine
outputs now leave the ΔΣ's register directly, which takes `FINE` in MANUAL, and the path reads 1.108, 1.732 and
0.746 ns (RTL at d30c4d1). With both, no start hops and the slowest of 16 at tt, ss and ff lock at 12.51, 14.30
and 11.74 µs (the same cold starts on the model bench's fitted sets at 0abd42e).

**Longer calibration windows did not narrow the bandwidth.** In the model, windows of 16,384 cycles or beta
steps of 1/64 cut beta's wander within a run by two to three times, but over seeds 1 to 9 the tracking
bandwidth still spread by 11 to 26 % rms at tt, ss and ff, as with the logic's own calibration. The seeds'
mean beta differs by only 10 to 20 %, so the spread comes from each seed's bang-bang gain and from reading
the transfer from one window, not from beta. This study was also run on the branch that was not kept.

## Tail and fine-bank instances

**Splitting the tail and the fine bits did not bring the I/Q row in.** The kit draws length and width once an
instance, so the tail as one instance of m=40 and each fine bit as one instance put a single device's geometry
draw into the I/Q error. On the two ss samples that missed, the tail moved Q by −0.40 and −0.66° and the fine
bits by −0.46 and +0.39°. The tail is now eight instances of m=5 (the vbp diode's own unit, so the mirror
ratio holds), and fine bits 8, 7 and 6 are eight, four and two instances of 32 units. The pairs stay whole.
The iq deck grows from 839 to 897 transistors, and the mismatch-free benches fold the copies back into one.
Every draw changes with the netlist, so the runs compare spreads rather than samples. On 20 samples at ss the
worst went from 3.152 to 3.370° (sample 13, two samples over 3°) and the tanks' own error from 1.77 to 1.62°
worst and 0.79 to 0.69° rms. At tt the worst went from 2.534 to 3.279° (sample 5) with the tanks' rms at 0.80
and 0.87°. Splitting tt samples 1 to 5 by device group put tt sample 5's tank error on the coupling pair's
threshold (+1.28° on Q), with the cross-coupled pair at +0.41° and the split tail and fine bank at +0.002°.
band_high at ss stays 4.229 GHz, fine_step_short 170.5 kHz and fine_span_cold 1.583 (iq, dco, fine and
fine_span benches at f10da58 against ceac342, extracted banks). At ss the buffers still set the error: clock
phase less tank phase spreads by 0.96 to 1.19° rms a phase against 0.68 to 0.79° for the tank's Q.

## Clock buffer at the tanks' swing

**The block bench drove the buffer harder than the tank does.** The clkbuf bench now drives each corner at
the tanks' own peak and common mode, read over the last 8 cycles of the iq bench without mismatch at ceac342:
0.316 V about 0.454 V at tt, 0.330 about 0.515 at ss, 0.318 about 0.409 at ff, 0.323 about 0.473 at sf and
0.309 about 0.434 at fs. On 8 samples of 8 buffers a corner (`make clkbuf-spread`, bench at 2bf8ea1 on the
buffer of 698acde, schematic) the delay spread is 0.182, 0.462 and 0.272 ps pooled at tt, ss and ff against
the 0.25 ps budget, at 175, 202 and 146 ps of delay and 2.86, 1.89 and 4.37 mW a buffer.

**The buffer never reaches CMOS levels at tt or ss.** Without mismatch the iq bench's clocks swing 0.48 to
0.67 V at ss, 0.33 to 0.87 V at tt, 0.36 to 0.90 V at sf, 0.29 to 0.85 V at fs and 0.07 to 1.18 V at ff
(iq at ceac342). The self-biased stages sit near their threshold at ss, where an NMOS of 1u/0.13u passes
12 µA at 0.57 V against 224 µA at full gate, so each stage has a gain of about one at 4 GHz. In one buffer at
ss the swing goes from 0.38 V peak to peak at the CML output to 0.28, 0.16 and 0.21 V at the later stages.
The output then crosses mid-supply at about 2.4 V/ns, and the driver's threshold mismatch turns straight into
delay. Splitting ss sample 2 (0.560 ps) by device group, with each group's mismatch scaled by 1e-9 and the
draw order kept, gave 0.602 ps for the driver alone, 0.112 for the second stage, 0.087 for the passives,
0.058 for the first stage and under 0.06 for the bias, CML pair and tail. The lane samplers need a full clock,
so this is a defect of the buffer and not only of its spread.

| Trial (transistors a buffer) | Change | Result at ss, 4 samples unless named |
|---|---|---|
| b to b4 (28) | the same stages, shorter and fewer, a stronger CML stage | output 0.28 to 0.85 V at best; 0.369 and 0.505 ps on 2 samples |
| d1, d2 | a second CML stage | CMOS gain still about one, output 0.29 to 0.84 V |
| m2 (22) | PMOS mirror load on the input pair, two CMOS stages | 0.740 ps, led by the rhigh gate-bias divider (tail in triode), the first stage and the mirror |
| m5 (31) | rppd gate bias at 0.84 V, mirror and first stage of four instances at 0.2 µm, driver of 5 N and 10 P | 0.341 ps, 149 ps, 1.97 mW; at tt 0.585 ps on 8 samples, since its delay follows the tail current from the mirror and `cgm_bias` |
| m7 (31) | m5 with a larger tail mirror and a 4u/0.16u driver NMOS | 0.352 ps |
| m8, m9 (31) | a third self-biased stage | output 0.19 to 0.96 V, 0.50 to 0.62 ps on 1 and 2 samples |

None was better at tt, ss and ff together, so the buffer of 698acde stays. The 31-transistor versions cut
the block bench from about 2.4 to 0.9 to 1.25 CPU-minutes a sample. These trials ran in copies of a worktree
on a branch that was not kept, with `signoff sim signoff/aitq.toml clkbuf` on the schematic.

## CI run time

Each bench's cuts were tried on a machine shared with other runs, at a load of 7 to 14 on 8 cores, so the
CPU figures here compare runs made side by side or point counts, and the CI run gives the totals.

**Stepping coarse codes in one dco run costs more than a start.** An operating point of the dco deck takes
about 0.3 s, against 5 to 7 s for the 3 ns a coarse run needs to reach rise 12, so a coarse run's cost is its
settling. At tt, tail 5, a step of every fine bit from 0 to 511 in coarse 16 read 16.6 MHz low 1 ns after the
step, 2.3 MHz low after 3 ns and within 0.2 MHz after 5 ns. A step of coarse bit 0 alone settled within
0.1 MHz in 2 ns, but 0.5 MHz below its own run's settled value and still rising 10 ns later, and fresh runs
read at rise 11 sit 1.1 to 1.7 MHz above their settled values, so stepped readings would move every band.
An abstol of 1e-6 saved 12 to 18 % of the Newton iterations and moved the bands by 0.7 to 1.6 MHz, and the
trim replay at 8 steps a cycle read vpk 1.4 mV low, so neither was taken. The samplers are now left out of
the dco bench's tank runs (the oxide walk and the loop gain keep them), and each coarse run after the first
stops 2 % past the last rise of the code below it. That is 23 % less simulated work. Every figure at tt, ss
and ff stayed within a band reading's 30 kHz, except fine_step at ss, 144.0 to 141.9 kHz, where one run
(f255) took another sequence of time steps (dco bench at 74c0072).

**The iq bench's time goes to device evaluation.** On tt sample 2, 88 % of a run went to evaluating devices
at 3.3 Newton iterations a time point, and about 6 % to reading the netlist. After the kick the tanks' common
mode falls from 0.56 to 0.45 V, and the buffers' input bias and self-bias take some 30 cycles to recover, so
no kick from rest shortens the run much. A Q burst delayed by a quarter cycle and a 6 mA kick saved 0 to 8
cycles but left the divider pair and the detector ring in their other state, which moved Ib and Qb by 0.1 to
0.15°, and settling rules with shorter windows saved 1 to 5 cycles and moved readings by up to 0.05°. The
bench now runs at 25 steps a cycle with KLU, gmin stepping from the start, vntol 10 µV and abstol 100 pA,
which cut a sample's CPU by 30 to 38 % side by side. Over 20 tt samples the phases stayed within 0.012° where
the start state and stop point were the same (iq bench at 359618a against ceac342). On samples 1 and 11 the
detector `qlag` or `qdum3` ended in its other state, which moved Qb by 0.12° and Ib by 0.09°.

**Batching the detector's noise runs did not save CPU.** The 105 runs were already six decks, and each run's
cost was its simulated steps (about 0.76 ms a step at 0.5 ps), with 0.34 s of start-up a deck and 0.1 s an
operating point. Seven copies of the detector in one transient cost 2.7 ms a copy and step against 1.1 ms for
separate runs, and that run stopped with a time step too small at the REF edge. The decks now put the REF edge
just after the first injection and skip the two known ends of each balance bracket, 99 runs instead of 105
and 121.5 CPU-seconds against 158.0 at tt with the same estimate (91.612 fs). With the coarse sweep at a 40 ps
step, the probe bands in one deck and only the needed vectors saved, the model bench printed the same figures
at tt, ss and ff and took 8.10, 8.33 and 7.92 CPU-minutes against 11.44, 9.88 and 8.80 before under a similar
load (model bench at 648e16e against ceac342).

**The loop's check pair alone is near its bench's budget.** At tt the loop bench spent 297 CPU-seconds in the
behavioural settling run at a fixed 10 ps step. The settling run now lets the step control place points about
each edge, with a 20 ps ceiling, and takes 158 s. Lock comes on the same REF cycle and settle_ns moves from
516.3 to 518.3 ns, while the behavioural deck's locked DIV offset moves by about 1 ps against 0.26 ps rms
for a fixed 9.7 ps step. The fit runs now end a DCO cycle after their third DIV edge. Every figure before the
settling run stayed bit-identical. The bench then took 19.6 and 15.3 CPU-minutes at tt and ss on the loaded
machine (loop bench at be6e682). The check pair with its null run still takes about 10 of them at tt, because
the whole transistor deck costs about 4.9 CPU-seconds a ns at 50 steps a cycle.

**Detailed routing fought over Metal2 at the pins.** With abutting cells, pin access took 2.3 CPU-minutes
and ran twice, and the first routing pass left 2,491 violations, mostly Metal2 shorts. One free site on each
side of every cell and a global-routing adjustment of 0.65 on Metal2 and Metal3 (0.3 above) brought the
flow bench from 26.3 to 14 CPU-minutes, with 0 violations and 0.477 ns of setup slack. An adjustment of 0.8
was faster (11.8) but cost 0.18 ns on the register read path, and a core at 45 % utilisation was slower
(17.2). Empty PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES skip the final IR-drop analysis, which no row reads
(flow bench at 20abac7).

**The retiming fault cost a model bench run.** The detector's retiming flop clocked on the rising edge was
caught by the model bench's peaking at tt (1.38 dB), at 5 to 8 CPU-minutes a rerun. The new `bbpd_ref` deck
reads the time from the sampling REF edge to e, 4.20, 4.28 and 4.14 ns at tt, ss and ff against the logic's
constraint of 5 ns (1 ns after REF falls), and 8.11 to 8.23 ns with the fault, in a few CPU-seconds a corner.

## Full-swing clock buffers

**Buffers that reach the rails spread three to five times too much.** A second round of trials aimed at a
buffer whose output reaches within 10 % of both rails at ss, tt and ff with fewer instances. Several did, but
every one spread by 0.67 to 1.2 ps at ss. Once a self-biased stage swings to the rails it no longer
auto-zeroes, since its gate settles at the output's mean, which follows the duty cycle and the edge shape,
and each such stage then adds about 0.3 ps at ss and at tt. The first single-ended stage sees the sine at
only 6 to 7 mV/ps at ss, and its NMOS threshold alone gave 0.52 ps on one sample, while the 2 nm length draw
of the edge-setting PMOS devices gave 0.36 to 0.53 ps. The `rhigh` gate-bias divider of the CML stage gave
0.43 ps on one ss sample of the c4 trial, because a single-ended converter turns the CML stage's operating
point into delay. The present buffer reaches 0.18 ps at tt only because its stages run small-signal, which
is also why it never reaches CMOS levels.

| Trial (transistors, instances) | Change | Spread at ss, 4 samples | Output | Power, input load |
|---|---|---|---|---|
| a1 to a7 | plain tapered inverter chains at fanout 3 or more | stopped: at ss they lost swing or sat near one rail (duty 34 to 86 %) | | |
| a8 (17, 21) | no CML, a self-biased inverter on each input, cross-coupled, then three plain inverters | 3 of 4 samples gave no output edges, 14.4 ps on the one that ran | 0.42 to 1.05 V | |
| b3 (15, 25) | no CML, every stage AC-coupled and self-biased, 4/10 to 14/35 µm at 0.13 µm | 1.21 ps | 0.09 to 1.07 V | 1.59 mW, 13.4 and 16.4 fF |
| b4 (15, 25) | b3 sized 6/15 to 16/40 µm | 1.06 ps | 0.02 to 1.14 V | 1.99 mW, 19.0 and 23.7 fF |
| c3 (35, 54) | the CML front end, a self-biased cross-coupled converter, three self-biased stages | 0.90 ps | | 2.72 mW, 20.5 and 20.1 fF |
| c4 (41, 60) | c3 with a converter of 8/20 µm at 0.2 µm and the later stages in four instances | 0.74 ps | 0.06 to 1.10 V | 2.82 mW, 19.1 and 18.8 fF |
| c6 (41, 60) | c4 with the gate-bias divider four times wider and longer | 0.67 ps; 0.74 ps at tt | 0.06 to 1.10 V | 3.88 mW at tt |

A buffer that meets the budget would keep the conversion differential or small-signal until the edges are
steep: a CML stage with more gain, then a differential-to-single-ended stage of few large devices, and only
then one full-swing stage into the driver, with the edge-setting devices well above 0.13 µm or averaged over
several instances. These trials ran with `signoff sim signoff/aitq.toml clkbuf --samples 4` on the schematic,
on a branch that was not kept.

## CI run time, second pass

These cuts were also measured on a shared machine, so each compares a run of the bench before it made beside
it, and the figures at tt against the clean-clone CI run at 3348715.

**Merging the clock buffer's parallel instances widened its spread.** The iq bench's cost follows its
transistor count (897 in the deck: buffers 372, DCO 169, the four detectors 156, samplers 80), and a Newton
iteration cost 4.5 to 5.4 ms with the buffers out against 7.2 to 8.6 ms with them. Going from N instances of
W/L to N/4 instances of 2W/2L keeps the gate area and the length spread but quarters the drive, since a
2u/0.26u PMOS carries what one 1u/0.13u does. So we merged the first two CMOS stages' NMOS into three wide
instances at the same length, which keeps the area and the threshold spread. The block bench's spread at tt
rose from 0.182 to 0.27 to 0.29 ps in three variants (8 samples of 8 buffers, trials outside the kept
history), because a wide instance is not four narrow ones (a 4u/0.26u NMOS carries 18 % more than four 1u ones
at 0.6 V) and each instance's length draw moves the delay through the gate load on the node before. The
buffer stays at 93 transistors. On the new draws the iq bench's worst sample read 2.31, 2.82 and 2.28° at tt,
ss and ff, by luck of the draws, since tt sample 5's tanks still gave 2.42°.

**The iq run is set by the tanks, not the buffers.** The buffers' self-bias settles in 5 to 8 cycles; the
tanks' start-up ring settles near cycle 36. Holding the tanks' common mode with `.ic` saved about 4 cycles but
left the divider and dummy detectors in their other state (tt sample 3 read 0.910° against 1.196°), and
kicks of 1.5 and 2 mA stopped at 28 cycles but 0.06° short of the settled phase. reltol of 2e-3 saved 2.5 %
of the iterations. None was taken.

**The loop bench waited for the DCO and stepped finely where nothing was read.** The kicked DCO is within
0.2 LSB of its final frequency by 10 ns, so the divider is released at 2 ns instead of 7. The settling run's
ceiling rose from 20 to 100 ps (over the first 9 REF cycles at tt every ceiling from 10 to 200 ps kept the
DIV offsets within 0.8 ps of a 5 ps ceiling), while the open run that places REF keeps 20 ps, since at 100 ps
its edges moved by 3 ps. The aperture sweeps' step grows between edges (5 and 20 ps ceilings) with the flip
within 0.1 ps. The band search started a band low at every corner, because the check deck runs 16 to 36 MHz
below the model's table, and now starts from the table's band for 25 MHz above the target. The lane samplers
and the sequence detector with its dummies only load the clock buffers, and without them band 18 at tt ran
5 kHz slower, so the band, fit and check runs leave them out and a whole-deck run over the late run's first
sampling REF cycle gives the power (23.278 mW at tt, against 23.288 to 23.316 over the reference's four
cycles). Together the loop bench took 9.78 CPU-minutes at tt against 14.47 for the bench before it run beside
it, and 6.92 and 7.01 at ss and ff; every pair figure stayed within its noise, and settle_ns, which lands on
one gear change or another, read 1035 ns against 518 (loop bench at 698f8cb).

**The dco and fine benches carried blocks no run read.** The two comparators are now left out of the coarse,
fine and start-up runs, the fine bench uses the dco bench's tank-only deck, and the start-up run, which reads
only the swing, takes 25 steps a cycle. The dco bench took 8.3 CPU-minutes at tt against 9.7 beside it, with
every band figure within a reading's noise (ff start_amp_v moved by 0.13 %); the fine bench took 1.6 against
2.1. Its fine_step_max at tt read 168.2 kHz against 155.8, one rounding step of ngspice's seven-digit crossing
times over three periods (the old deck with its step moved by 0.5 % read 162.0). Coarse runs without `reset`
landed the cross-coupled pair latched, the iq solver options took 1.5 % more iterations, and reading the bands
a rise earlier moved fmax by 1.3 MHz and f_4g_fine by 6 codes, so none of these was taken (dco bench at
d60e470).

**The model bench's ISF run was its longest tank run.** It now measures 12 differential kicks from 3 ns
instead of 16 from 4 ns, 20.4 ns of two tank copies instead of 25.7. At tt the ISF rms moved by 0.9 % and
L(1 MHz) by 0.03 dB. The probe bands are read 1 ns earlier (band unchanged, coarse step 0.03 % lower), the
detector's coarse sweep starts at 0 ps with the same bracket, and the model's plant runs on Python floats,
which left its traces bit-identical at 2.2 times the speed. The tracking rows' seed-1 values moved, but over
seeds 1 to 8 their spread matches that of the reference's fitted parameters. The bench took 6.4 to 7.4
CPU-minutes at tt against 7.0 to 8.8 for the bench before it (model bench at 4406f88). An aperture step of
1 ps stopped with a time step too small at the REF edge, and KLU was slower on the tank decks, so neither
was taken.

**The dummy detectors were whole detectors.** The three dummies that load the clocks as the sequence
detector does were 117 of the iq deck's 897 devices. They are now `bbpd_load`, which keeps every device the
clocks see (the divb and refb inverters, the tail, the input pair, the latch, the short, the precharge and the
two inverters after the front end) and keeps the SR latch and retiming flop only as gate loads, with each
drain and source tied to where its node sits in lock. No clock phase moved by more than 0.011° at tt, ss or ff
(iq bench without mismatch), and 20 tt samples took 0.508 CPU-minutes a sample against 0.543 for the deck
before it run beside it. A first version tied one stand-in's drain to vdd, which conducted on every glitch of
its gate node and raised the loop bench's divider power at tt from 2.475 to 2.804 mW, so it now goes to vss.
Every iq sample's draws changed with the device count (iq bench at c59c19f).

**A sparser logic core routed faster but left no room at 150 MHz.** Core utilisation of 30 %, a placement
density of 0.45 and 70 % of Metal2 and Metal3 kept free in global routing shortened detailed routing's repair
passes (9.3 against 14.5 CPU-minutes on one thread side by side, 0 violations, setup 0.463 ns), but the core
grew by a third (224,078 to 298,113 µm²) and at a REF period of 6.67 ns the same settings closed with only
+0.005 ns of setup slack, against +0.092 ns for the present ones, so only the move to one thread was kept
(flow trials outside the kept history).

## Sequence detector

**The sequence detector on the lane clocks read a fixed state.** `qlag` came from a copy of `bbpd` that
sampled the Qb buffer on the I buffer, and the sequencer needs it high in 12 of 16 cycles before the band
search. At the buffers' levels (0.30 to 0.95 V at tt in the `qlag` deck, 0.53 to 0.62 V at ss and −40 °C in
the iq bench without mismatch) the StrongARM front end never reset, so its latch kept its start state: qlag
sat at 0 V in every case of the `qlag` bench at tt, ss, ff and ss_cold, and at 1.2 V at tt in a run that
started differently. Driven rail to rail it would still have decided about 90° after the edge of I, on the
edge of Qb. Its block bench drove it from square clocks through `sg13g2_buf_16` and had no row, and the model
took qlag as high, so nothing saw it. The detector is now `seqdet`, a CML flop on the tanks (design notes,
Dividers, detector and buffers), with a mirror copy for the Q tank, and the model takes qlag from the
transistor run. The change of devices drew every iq sample anew: in the CI run at b23a4d9 ss sample 4 read
3.29° (3.22° on sample 13 before), while on a second set of 20 ss draws the worst read 2.83° against 3.81° for
the design before the change on the same seeds.

Three detectors on the lane clocks came first and were not kept (qlag bench runs outside the kept history,
schematic):

- AC-coupled self-biased inverters with two inverters behind them, into a static master-slave flop, read
  right at tt and ff. At ss and ss_cold they did not restore the clocks. A self-biased inverter gave 46 mV
  from 88 mV at 4 GHz at ss_cold, and an NMOS stage with an rppd load 1.4 to 1.5 times a stage, because near
  mid supply both devices sit close to threshold there.
- A CML flop AC-coupled from all four clocks, with tail-less mirror clock devices, read the Q-leading cases
  at 0.5 to 0.93 V at ss_cold. The clock gates swung 60 mV, so track and hold overlapped, and the master
  latch's outputs moved by about ±50 mV.
- The same flop with a tail and a clock pair left no headroom at ss: the tail sat at 0.13 V in triode and
  the latch swung 0.08 V, and two of six cases read wrong.

**A bias node joined only by resistors stopped the loop's fit run.** The first `seqdet` set its data-gate level
`vd` with two rhigh resistors and nothing else. The loop bench starts its decks from `.ic` lines with KLU,
and ngspice found no matrix element for `vd` ("KLU mode cannot create a new element"), then aborted. A 37 fF
cap_cmim now holds `vd`, which it needs anyway against the kick of the data gates.

## Drawn banks' Metal1 spacing

**The follower's gate bar sat too close to the vss rail.** Its Metal1 bar, 0.315 µm wide, ran 11 µm beside the
0.44 µm vss rail at 0.19 µm, under the 0.22 µm that the kit's rules ask beside a line wider than 0.3 µm over a
run of more than 1.0 µm (M1.e). The bar now keeps 0.22 µm from the rail (0.285 µm wide).
