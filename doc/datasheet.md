# AITQ datasheet

AITQ is a 4.000 GHz quadrature clock IP for the receiver of a serial transceiver on IHP SG13G2, at 1.2 V ±5 %
over a junction range of −40 to 125 °C. One bang-bang digital PLL locks an LC quadrature DCO to a 125 MHz
reference with a fixed divide of 32. Four CML-to-CMOS buffers drive the I, Q, Ib and Qb clocks to four
8 Gb/s half-rate lanes, which sample data on I and Ib and edges on Q and Qb. The four phases come from two
coupled LC tanks, so no divider runs at 8 GHz.

The IP has two parts. The analog top `pll` (`spice/pll.spice`) holds the oscillator, its bias and amplitude
detection, the dividers, the detectors, the clock buffers and the kit buffers that drive the code lines. The
loop logic `aitq_logic` (`rtl/`) runs on the reference and holds the start-up sequencer, the loop filter with
its ΔΣ, the gain calibration, the lock detector and the register block. The design itself is explained in
`doc/design.md` and the logic in `rtl/README.md`.

## Overview

```
 analog top (pll)                                                        │ loop logic (aitq_logic)
                                                                         │
 refin ─► REF buffer ── refb ────────────────────────────────────────────┼─► clk
                         └─► bbpd ◄── ph0 (DIV)                          │
                               └── e ────────────────────────────────────┼─► early
 I tank ─► div2_cml ── 2 GHz ─► div16_tspc ── ph[7:0] ───────────────────┼─► ph[7:0]       seq, dlf, dsm,
 cgm_bias ─► tail_dac ── vbp ─► qdco (coil, core, cbank, fbank; I and Q) │                 bwservo, lockdet,
 peak_det and amp_cmp on each tank ── ahi_i, ahi_q ──────────────────────┼─► ahi_i, ahi_q   bandcnt, regs
 bbpd (Qb on I) ── qlag ─────────────────────────────────────────────────┼─► qlag
 clkbuf ×4 ─► clk_i, clk_q, clk_ib, clk_qb ─► 16 lane samplers           │
 code-line drivers ◄── lc, lf, lt, lbias, ldivrst ───────────────────────┼── coarse, fine, tail,
                                                                         │   bias_en, div_rst
                                                                         │   register bus, status
```

At power-up the logic turns the bias on, trims the tail current to the amplitude threshold, checks that Q
lags I, finds the coarse band by counting the divider's 2 GHz clock, and then steps the loop from its
acquisition gear down to tracking gear, where it reports lock. In tracking gear a background calibration
holds the loop's bandwidth near 2.3 MHz whatever the detector's jitter at the corner.

### Performance

Every figure in the table comes from one run of `.ci/run` in a clean clone at commit @ci_commit@, which runs
`signoff run` on `signoff/aitq.toml` and `signoff/cbank.toml`. The source column says what was simulated:

- extracted: transistors, with the coarse banks as drawn and extracted and every other block a schematic with
  estimated wire loads
- behavioural: the oscillator and dividers fitted at the corner to runs of the transistor deck, with the
  detector on transistors and the logic in `d_cosim`
- model: the phase-domain model, fitted at the same corner to transistor block runs on the extracted banks
- RTL: the logic in Icarus (and, for the reset test, its Yosys netlist)

The limits are the specification's, except for the rows marked as the project's own. A dash marks a corner
at which the row is not judged. Stretch rows are printed and gate nothing. Any row that the run leaves open
is listed with its reason in `signoff/pending`.

| row (limit) | tt | ss | ff | sf | fs | bench | source |
|---|---|---|---|---|---|---|---|
| band_low (≤ 3.9 GHz) | @band_low_tt@ | @band_low_ss@ | @band_low_ff@ | – | – | dco | extracted |
| band_high (≥ 4.1 GHz) | @band_high_tt@ | @band_high_ss@ | @band_high_ff@ | – | – | dco | extracted |
| band_overlap (≥ 1 MHz) | @band_overlap_tt@ | @band_overlap_ss@ | @band_overlap_ff@ | – | – | dco | extracted |
| fine_step (≤ 250 kHz) | @fine_step_tt@ | @fine_step_ss@ | @fine_step_ff@ | – | – | dco | extracted |
| fine_span (≥ 1.5 coarse steps) | @fine_span_tt@ | @fine_span_ss@ | @fine_span_ff@ | – | – | dco | extracted |
| oxide_stress (≤ 1.65 V) | @oxide_stress_tt@ | @oxide_stress_ss@ | @oxide_stress_ff@ | – | – | dco | extracted |
| iq_phase (≤ 3°) | @iq_phase_tt@ | @iq_phase_ss@ | @iq_phase_ff@ | @iq_phase_sf@ | @iq_phase_fs@ | iq, worst of 20 mismatch samples | extracted |
| iq_phase_stretch (≤ 1.5°, stretch) | @iq_phase_stretch_tt@ | @iq_phase_stretch_ss@ | @iq_phase_stretch_ff@ | @iq_phase_stretch_sf@ | @iq_phase_stretch_fs@ | the same iq runs | extracted |
| dither (≤ 5 ps peak to peak) | @dither_tt@ | @dither_ss@ | @dither_ff@ | – | – | model | model |
| rj (≤ 1.5 ps rms, estimate) | @rj_tt@ | @rj_ss@ | @rj_ff@ | – | – | model | model |
| rj_stretch (≤ 1.2 ps rms, stretch) | @rj_stretch_tt@ | @rj_stretch_ss@ | @rj_stretch_ff@ | – | – | the same model runs | model |
| cold_lock (≤ 20 µs) | @cold_lock_tt@ | @cold_lock_ss@ | @cold_lock_ff@ | – | – | model, RTL around the model, slowest of four start phases | model |
| tracking_bw (1 to 4 MHz) | @tracking_bw_tt@ | @tracking_bw_ss@ | @tracking_bw_ff@ | – | – | model | model |
| peaking (≤ 1 dB) | @peaking_tt@ | @peaking_ss@ | @peaking_ff@ | – | – | model | model |
| loop_lock (1) | @loop_lock_tt@ | @loop_lock_ss@ | @loop_lock_ff@ | – | – | loop, transistor check pair and behavioural settling run | extracted and behavioural |
| loop_lock_tt (1) | @loop_lock_tt_tt@ | – | – | – | – | the same tt loop run | extracted |
| model_match (≤ 20 %) | @model_match_tt@ | @model_match_ss@ | @model_match_ff@ | – | – | loop, model against the transistor check pair | model and extracted |
| power (≤ 90 mW) | @power_tt@ | – | – | – | – | loop, transistor check pair with lane loads | extracted |
| logic_bench (0 failures) | @logic_bench_tt@ | – | – | – | – | logic, RTL around the model | RTL |
| logic_reset (0 unknown outputs) | @logic_reset_tt@ | – | – | – | – | logic, RTL and Yosys netlist | RTL |
| flow_route (0 violations) | @flow_route_tt@ | – | – | – | – | flow | routed logic |
| flow_setup (≥ 0 ns) | @flow_setup_tt@ | – | – | – | – | flow, slow and fast Liberty with 5 % derate | routed logic |
| flow_hold (≥ 0 ns) | @flow_hold_tt@ | – | – | – | – | flow, slow and fast Liberty with 5 % derate | routed logic |
| iq_cap_mismatch (≤ 500 aF, own) | @iq_cap_mismatch_tt@ | @iq_cap_mismatch_ss@ | @iq_cap_mismatch_ff@ | – | – | cbank, the drawn banks alone | extracted |
| fine_step_short (≤ 250 kHz, own) | @fine_step_short_tt@ | @fine_step_short_ss@ | @fine_step_short_ff@ | – | – | fine | extracted |
| tracking_bw_refjitter (1 to 4 MHz, own) | @tracking_bw_refjitter_tt@ | @tracking_bw_refjitter_ss@ | @tracking_bw_refjitter_ff@ | – | – | model with 0.5 ps rms of white REF jitter | model |
| peaking_refjitter (≤ 1 dB, own) | @peaking_refjitter_tt@ | @peaking_refjitter_ss@ | @peaking_refjitter_ff@ | – | – | the same model runs | model |
| tracking_bw_refjitter1ps (1 to 4 MHz, own) | @tracking_bw_refjitter1ps_tt@ | @tracking_bw_refjitter1ps_ss@ | @tracking_bw_refjitter1ps_ff@ | – | – | model with 1 ps rms of white REF jitter | model |
| peaking_refjitter1ps (≤ 1 dB, own) | @peaking_refjitter1ps_tt@ | @peaking_refjitter1ps_ss@ | @peaking_refjitter1ps_ff@ | – | – | the same model runs | model |
| model_latency (≤ 0.5 ns, own) | @model_latency_tt@ | – | – | – | – | loop, model latency from block runs against the check pair | model and extracted |
| peaking_tt (≤ 1 dB, own) | @peaking_tt_tt@ | – | – | – | – | model | model |

Random jitter is an estimate from the simulated impulse sensitivity and device noise, since ngspice has no
periodic noise analysis and its devices are silent in transient. It includes the fine bank's quantisation and
leaves out the reference's noise.

Note that the model rows move by a few percent with changes far below anything a bench can resolve. Splitting
the supply into domains (see Power) changed the model bench's band fit at tt in its sixth digit, through
round-off alone, and moved its tracking bandwidth from 2.03 to 2.16 MHz and its cold lock from 16.86 to
17.12 µs (model bench at tt, at 286ebb2 before the split and at 4785ab7 after it). A bang-bang loop's sign
sequence diverges after any small change, so each model figure is one sample of a spread, and for the
tracking rows that spread is the calibration's wander (`cal_wander` in `signoff/pending`).

## Pins

The analog top's ports are listed in the order of its subcircuit. Levels are CMOS between `vss` and the
domain's supply. Loads are those of the schematic: kit cell input capacitances are from the kit's typical
Liberty file, and routes are estimated wire loads.

| pin | direction | level | load or drive | connects to |
|---|---|---|---|---|
| `refin` | in | 125 MHz CMOS clock | one `sg13g2_buf_2` input (2.6 fF) | the reference |
| `refb` | out | buffered REF | the detector's `ref` pin and 15 fF of route, plus the logic's `clk` | `aitq_logic.clk` |
| `e` | out | CMOS, high when DIV came before REF | 5 fF of route plus the logic input | `aitq_logic.early` |
| `qlag` | out | CMOS, high when Q lags I | 5 fF of route plus the logic input | `aitq_logic.qlag` |
| `ahi_i`, `ahi_q` | out | CMOS, high when the tank's detected peak is above the threshold | the logic input | `aitq_logic.ahi_i`, `ahi_q` |
| `ph7` … `ph0` | out | the divide-by-16's Johnson state, one bit changing a 2 GHz clock. `ph0` is DIV at 125 MHz in lock | the logic input. `ph0` also drives the detector's `div` pin and 15 fF | `aitq_logic.ph[7:0]` |
| `lc4` … `lc0` | in | CMOS coarse code | one `sg13g2_buf_1` input each (2.3 fF) | `aitq_logic.coarse[4:0]` |
| `lf8` … `lf0` | in | CMOS fine code | one `sg13g2_buf_1` input each | `aitq_logic.fine[8:0]` |
| `lt3` … `lt0` | in | CMOS tail code | one `sg13g2_buf_1` input each | `aitq_logic.tail[3:0]` |
| `lbias` | in | CMOS, high turns the bias reference on | one `sg13g2_buf_1` input | `aitq_logic.bias_en` |
| `ldivrst` | in | CMOS, high holds the divide-by-16 clear | one `sg13g2_buf_1` input | `aitq_logic.div_rst` |
| `clk_i`, `clk_q`, `clk_ib`, `clk_qb` | out | 4.000 GHz rail-to-rail clocks. Q lags I by 90°, and Ib and Qb are I and Q inverted | four lane samplers (a 4 µm clock tail and two 1 µm precharge gates each) and about 600 µm of route (80 fF), about 130 fF together, plus two detector pins | the lanes |
| `vdd_osc` | supply | 1.2 V ±5 % | oscillator, bias, tail DAC, peak detectors and comparators, 6.50 mA at tt (see Power) | |
| `vdd_div` | supply | 1.2 V ±5 % | dividers and detectors, 2.34 mA at tt (see Power) | |
| `vdd_clk` | supply | 1.2 V ±5 % | clock buffers, 9.38 mA at tt (see Power) | |
| `vdd_lane` | supply | 1.2 V ±5 % | the lane samplers that stand for the lanes' load, 1.53 mA at tt (see Power) | |
| `vdd_drv` | supply | 1.2 V ±5 % | code-line drivers and the REF buffer, 0.01 mA at tt (see Power) | |
| `vss` | ground | 0 V | every domain | |

The lane samplers stand for the lanes that the IP will drive, so in use `vdd_lane` belongs to the lanes. The
clock outputs must then see about the same load as the samplers and their route, because the buffers' delay
and the I/Q figures were simulated with it.

The logic's ports that face the integrator are the bus, the reset and the status outputs. All of them are
1.2 V CMOS in the kit's standard cells. Their loads and drive come from the OpenROAD flow, which is not built
yet.

| port | direction | timing | function |
|---|---|---|---|
| `clk` | in | REF from `refb` | clocks everything except the REF-activity check |
| `rst_n` | in | asserted asynchronously, released through two flops on REF | reset. A write in the first two REF cycles after release is lost, and with no REF the logic stays in reset with the bias off |
| `we` | in | sampled on the rising REF edge | write enable |
| `addr[7:0]` | in | sampled on the rising REF edge for a write | register address |
| `wdata[15:0]` | in | sampled on the rising REF edge | write data |
| `rdata[15:0]` | out | follows `addr` combinationally | read data, unused bits read 0 |
| `lock` | out | REF domain, cleared from the DIV side when REF goes missing | loop locked |
| `lol` | out | as `lock` | loss of lock since the last lock, set also when REF goes missing |
| `track` | out | REF domain | sequencer in tracking gear (or in HOLD from it) |
| `sat` | out | REF domain | the filter output was clamped at a code end |
| `fail` | out | REF domain | the sequencer has failed and holds its codes |
| `gear[2:0]` | out | REF domain | gear in use, 0 for acquisition and 7 for tracking |

`early`, `qlag`, `ahi_i`, `ahi_q`, `ph[7:0]`, `coarse`, `fine`, `tail`, `bias_en` and `div_rst` connect to the
analog top as in the first table. `qlag`, `ahi_i` and `ahi_q` pass through two flops on REF, and `ph[7:0]`
through the band counter's synchronisers, so they may change at any time. The flow must constrain the paths
between REF and DIV as `rtl/README.md` describes under "Clocks for the flow".

## Start-up timing

After `rst_n` is released with `CTRL.preset` clear (the reset value), the sequencer runs the whole start at
mid band (coarse 16, fine 256). The table gives each step's duration at each corner, from the cold starts of
the model bench. There the RTL runs in Icarus around the model fitted at that corner, from four DIV start
phases, and the bench prints the time from reset release at which the slowest start leaves each step (runs
of `signoff sim signoff/aitq.toml model --corner tt`, then ss and ff, at 4785ab7). The slowest start was
phase 0 at tt and phase 3 at ss and ff.

| step | what happens | tt (µs) | ss (µs) | ff (µs) | budget (µs) |
|---|---|---|---|---|---|
| bias | bias on, `BIAS_WAIT` cycles, then the divider is released | 1.016 | 1.016 | 1.016 | 1.0 |
| tail trim | 4-bit search of the tail code against the comparators, `TRIM_WAIT` cycles a trial | 1.280 | 1.280 | 1.280 | 1.5 |
| sequence check | `qlag` sampled for 16 cycles | 0.128 | 0.128 | 0.128 | 0.2 |
| band search | 5-bit search on the coarse code, one `BAND_WINDOW` count a code, then one window to confirm | 3.168 | 3.168 | 3.168 | 3.0 |
| acquisition | SYNC, then gear 0 for at least `ACQ_DWELL` cycles until two quiet windows | 2.312 | 1.800 | 1.544 | 1.5 |
| gears | gears 1 to 6, each for `GEAR_DWELL` cycles and two quiet windows | 3.072 | 3.072 | 3.072 | 3.1 |
| lock | tracking gear until `LOCK_RUN` passing windows assert `lock` | 6.144 | 1.792 | 2.048 | 3.5 |
| total | reset release to `lock` (the model bench's `lock_us`) | 17.120 | 12.256 | 12.256 | 13 to 14 |

The budget column is the architecture's start-up budget (AITQ architecture, Start-up). At tt the slowest start
overran it in the lock step, and every total is within the row's limit of 20 µs. The first four steps last a fixed number of
REF cycles set by the registers at their reset values (127, 160, 16 and 396 cycles), so they are the same at
every corner and in every start. Their durations do not show that the analog side is ready in that time,
because the model has no bias start-up. Its DCO runs from the first cycle, its comparators read a typed swing
against tail code and its `qlag` is always high, so the trim's result is not a transistor figure either
(`model_trim` in `signoff/pending`). The last three steps depend on the loop. The gears took their shortest dwell of 64 cycles each in every start.

The other three starts locked sooner: at 11.23 to 12.26 µs at tt, 11.49 to 11.74 µs at ss and 11.23 µs at ff.
Their lock step took about 1.02 µs, which is `LOCK_RUN` times `LOCK_WINDOW` (128 cycles), except for phase 3
at tt with 1.80 µs. At tt the slowest start spent 768 cycles in tracking gear before lock, so about 640 cycles
passed before its run of four passing windows began. No start hopped a band or searched the bands twice (the bench prints `cold_hops` and `cold_band_searches`).

With `CTRL.preset` set, the trim, the sequence check and the band search are skipped. The sequencer takes
the codes and the start gear from `COARSE`, `FINE`, `TAIL` and `START_GEAR`, waits `BIAS_WAIT` cycles and
releases the divider.

## Modes

`CTRL.mode` selects how the codes are set.

| mode | what it does to the codes |
|---|---|
| 0 AUTO (3 acts as AUTO) | the sequencer runs the start and then tracks. The tail code holds after the trim and the coarse code after the band search (unless a band hop moves it), and the fine code follows the loop |
| 1 HOLD | the sequencer, filter, ΔΣ, calibration and lock detector freeze, so every code holds its value. Back in AUTO the sequence goes on where it stopped. A gear's window of e starts again, and in tracking gear the calibration pauses until two quiet windows show the phase pulled in |
| 2 MANUAL | the code outputs are the `COARSE`, `FINE` and `TAIL` registers, with the bias on, the divider running and the loop open. Leaving MANUAL restarts the sequence from the bias step |

Relock is enabled by `CTRL.relock`. In tracking gear a rising `lol` then sends the loop through SYNC (one REF
cycle of divider reset) to the start gear with the codes in use, and a tracking timeout starts a new band
search followed by acquisition. Without `CTRL.relock` the tracking timeout reports failure instead. Whatever
the setting, an integrator pinned at a code end for 16 cycles in acquisition makes the sequencer count the
band at that end code. If the DCO is still short of the target there, the coarse code moves one step that way
and the fine code goes back to 256. A pinned integrator in gears 1 to 7 returns the loop to acquisition
through SYNC with the codes in use. A fifth restart without lock in between reports failure, and in FAIL the
codes hold and `lock` is never asserted.

When REF stops, the REF-activity check clears `lock` and sets `lol` within 12 DIV periods of the last edge,
with no REF edge needed. The codes hold while REF is missing, since the filter runs on REF. Once REF returns,
the loss of lock is handled as above.

## Registers

The bus writes on a rising REF edge when `we` is high, and `rdata` follows `addr` combinationally. Data are
16 bits, and unused bits read 0. β values are in units of 2^−14 fine LSB (4096 is 1/4 LSB). The addresses,
fields and reset values are defined in `rtl/regs.sv`. The table below is the same as the one in
`rtl/README.md`, and `tests/test_register_map.py` checks both against the RTL.

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [1:0] mode, [2] preset, [3] cal, [4] relock | 0x0008 | mode, preset start, calibration on, relock on |
| 0x01 | COARSE | [4:0] | 16 | preset and MANUAL coarse code |
| 0x02 | FINE | [8:0] | 256 | preset and MANUAL fine code |
| 0x03 | TAIL | [3:0] | 8 | preset and MANUAL tail code, also the tail during the bias wait |
| 0x04 | START_GEAR | [2:0] | 0 | gear that the loop starts in |
| 0x05 | ACQ_DWELL | [15:0] | 192 | cycles in gear 0, at least 32 |
| 0x06 | GEAR_DWELL | [15:0] | 64 | cycles in each of gears 1 to 6, at least 64 |
| 0x07 | BIAS_WAIT | [15:0] | 125 | cycles from bias on to divider release |
| 0x08 | LOCK_WINDOW | [9:0] | 32 | cycles a lock window and a gear window |
| 0x09 | LOCK_THRESHOLD | [9:0] | 16 | a window of e is balanced when the magnitude of its sum is below this |
| 0x0a | CAL_TARGET | [15:0] signed | 90 | calibration target, count in a 4096-cycle window |
| 0x0b | BETA_TRACK | [15:0] | 4096 | β_track with the calibration off, and where it starts |
| 0x0c | BAND_WINDOW | [7:0] | 64 | cycles a band count window |
| 0x0d | TRIM_WAIT | [15:0] | 40 | cycles a trim trial, and the settling time after a restart |
| 0x0e | BAND_LIMIT | [11:0] | 6 | largest count, in 2 GHz clocks a window, accepted after the search |
| 0x0f | CAL_LAG | [3:0] | 3 | lag D of the calibration's correlation, 1 to 15 |
| 0x10 | STATUS | see below | read only | sequencer state and flags |
| 0x11 | COARSE_USED | [4:0] | read only | coarse code on the outputs |
| 0x12 | FINE_USED | [8:0] | read only | fine code on the outputs |
| 0x13 | TAIL_USED | [3:0] | read only | tail code on the outputs |
| 0x14 | BETA_USED | [15:0] | read only | β_track in use |
| 0x15 | BAND_ERROR | [11:0] sign-extended | read only | last band count |
| 0x16 | CAL_COUNT | [13:0] sign-extended | read only | count of the last calibration window |
| 0x18 | BETA_MIN | [15:0] | 1638 | lowest β_track the calibration sets (0.1 LSB) |
| 0x19 | BETA_MAX | [15:0] | 9830 | highest β_track the calibration sets (0.6 LSB) |
| 0x1a | CAL_FAST | [7:0] | 0 | number of 512-cycle windows before the 4096-cycle ones |
| 0x1b | LOCK_RUN | [3:0] | 4 | passing windows in a row that assert lock |
| 0x1c | TRACK_TIMEOUT | [15:0] | 2048 | cycles in one gear, or in tracking gear without lock, before a new band search or failure |

STATUS holds [3:0] state, [4] lock, [5] lol, [6] fail, [7] sat, [8] track, [11:9] gear, [12] bias_en and
[13] div_rst. The state codes are IDLE 0, BIAS 1, TRIM 2, SEQCHK 3, BAND 4, ACQ 5, HOP 6, GEAR 7, TRACK 8,
HOLD 9, MANUAL 10, RESTART 11, SYNC 12 and FAIL 15. For example, a loop locked in tracking gear with the
calibration running reads STATUS as 0x1f18 (div_rst low, bias on, gear 7, track, lock, state TRACK).

## Running the model

The model bench fits the phase-domain model to transistor block runs at one corner and then runs the loop
rows. It needs the logic and the extracted coarse banks built first:

```
make rtl extracted
signoff sim signoff/aitq.toml model --corner tt
```

`make model` does the same at tt after installing the Python packages. Replace `tt` by `ss` or `ff` for the
other corners. A run takes about 5 CPU-minutes and runs two or three ngspice at a time. Its output and every deck it ran
are in `build/signoff/aitq.sim.model/spec/model/CORNER/`.

The block runs use the loop's own deck (`spice/pll.spice`, with the lanes and detectors left out where a run
does not need them) at tail code 8, at 50 steps a 4 GHz cycle.

| fitted | from |
|---|---|
| band table (each coarse code's frequency at fine 0) | tuning probes at coarse 0, 1, 3, 7, 15 and 31, and a run of the band for 4.000 GHz |
| fine step K_F | two fine codes (128 and 384) in the band for 4.000 GHz |
| divider delay | the same run, DCO edge to DIV edge |
| detector decision point, metastability window and added noise | a sweep of DIV past REF on the transistor detector, and `.noise` at its balance point |
| latency | the detector's lag in REF cycles, the logic's register cycles counted on the RTL, and a run from REF through the kit buffers into the fine banks |
| DCO walk and flicker a REF cycle | the impulse sensitivity from charge kicks on the I tank, a pushing run on the tail node, and `.noise` at 16 points of the cycle |

The model then runs the tracking gear for 0.4 ms to let the calibration settle before each measured window,
and last runs the four cold starts of the RTL around the fitted model through cocotb. It prints `name = value`
figures:

| group | figures |
|---|---|
| block fit | `band_coarse`, `band_fine`, `band_ghz`, `kf_khz`, `coarse_step_mhz`, `divider_delay_ps`, `latency_ns`, `decision_ps`, `detector_noise_fs`, ISF and noise figures, `pn_1mhz_est_dbc`, `walk_fs`, `flicker_fs` |
| tracking gear | `sigma_e_ps`, `beta_lsb`, `dither_pp_ps`, `rj_ps`, `bw_mhz`, `peaking_db`, the same with REF jitter (`bw_refjitter_mhz`, `bw_refjitter1ps_mhz` and their peaking), and the clamps' ends (`bw_beta_min_mhz`, `bw_beta_max_refjitter1ps_mhz`) |
| cold start | `lock_us` (slowest start), `cold_phase`, `cold_bias_end_us`, `cold_trim_end_us`, `cold_seqchk_end_us`, `cold_band_end_us`, `cold_acq_end_us`, `cold_gears_end_us`, `cold_lock_end_us`, `cold_band_searches`, `cold_hops` |
| CPU time | `cpu_s_blocks`, `cpu_s_model`, `cpu_s_cold`, `cpu_min` |

Each `cold_*_end_us` is the time from reset release at which the slowest start leaves that step, read from
STATUS once a REF cycle, so `cold_lock_end_us` equals `lock_us`. The log adds every start's step times, the
band table and the phase-noise estimate, and the bench writes `phase_noise.csv`.

In Python, `aitq.model.parameters(corner)` returns typed-in parameter sets for tests and quick looks, and
`aitq.logic_model.LoopFilter` is a bit-true copy of the filter, ΔΣ, gears and calibration (see `rtl/README.md`).
Figures for this datasheet come only from the bench's fitted runs.

## Power

The analog top has one supply pin a domain, all on one `vss`. The loop bench gives each domain its own 1.2 V
source at the corner's supply and prints each domain's average power over the same window as the total,
from the first sampling REF edge to the end of each run of the transistor check pair (about 32 ns), averaged
over its two runs. The loop is near lock in gear 1 there, with every block on transistors, the coarse banks
extracted and the lane samplers as load.

| domain | contents | power at tt (mW) | share |
|---|---|---|---|
| `vdd_osc` | both cores and tanks, `cgm_bias`, `tail_dac`, peak detectors and comparators | 7.797 | 32.9 % |
| `vdd_div` | `div2_cml` and its dummy, `div16_tspc`, the REF detector, the sequence detector and three dummy detectors | 2.812 | 11.9 % |
| `vdd_clk` | the four clock buffers, which also charge the lanes' clock gates and the routes | 11.259 | 47.5 % |
| `vdd_lane` | the 16 lane samplers (their precharge) | 1.834 | 7.7 % |
| `vdd_drv` | the 20 code-line drivers and the REF buffer | 0.012 | 0.1 % |
| total | the specification's power row | 23.714 | 100 % |

These figures come from `signoff sim signoff/aitq.toml loop --corner tt` at 4785ab7 (loop bench, transistors
with the extracted coarse banks, tail code 4, coarse 17 and fine 299). The bench checks that the domains add
up to the total within 10^−6. The clock buffers take almost half of the power. The architecture expected
about 35 mW at tt, with about 14 mW in the cores, bias and detectors (AITQ architecture, Power), and the
top-biased cores at their trimmed tail code draw about half of that.

`cgm_bias` sources every block's 20 µA reference current from `vdd_osc`, so each consumer's own supply
carries only the mirrored current. For the dividers and the buffers that puts six references, about 0.14 mW,
in `vdd_osc`. The logic's own power is not in the table, because the logic runs in `d_cosim` and is not
simulated on transistors.
