# AITQ loop logic

The loop logic turns the bang-bang detector's sign into DCO codes. Everything runs on the 125 MHz
reference except a small check that REF is still there, which runs on DIV (`ph0`). `rst_n` asserts
asynchronously and is released through two flops on REF, so a bus write in the first two REF cycles
after release is lost.

Each REF edge samples `early` (1 when the divided clock came before REF, so the DCO is fast, and e = −1).
On that edge the filter `dlf` moves its integrator I by α·e and registers y = I + β·e + d, where d is the
calibration's dither. On the next edge `dsm` turns y into the 9-bit fine code, so the code moves one REF
cycle plus a clock-to-output delay after the edge that sampled `early`. We pay that cycle because the
adder of the filter and the adder of the ΔΣ in series do not fit in 8 ns at the slow corner. The fine outputs
leave the ΔΣ's code register with no logic after it (in MANUAL that register takes `FINE`), and the routed
logic's path from REF at `clk` to the fine ports is 1.108, 1.732 and 0.746 ns at typical, slow and fast
Liberty, clock tree included (flow bench on the RTL at d30c4d1). I and y are
unsigned 9.14 fixed point and are clamped at 0 and 512 − 2^−14, so neither the filter output nor the ΔΣ
can wrap. A clamp of y sets `sat`.

The gains and the dither sign are registered from the gear, β and the LFSR one edge before they act, so a
gear step and each dither sign reach y one REF cycle late.

## Gears

| gear | β (fine LSB) | α (fine LSB a cycle) | shortest dwell (2β/α) |
|---|---|---|---|
| 0 (acquisition) | 32 | 2 | 32 |
| 1 | 16 | 1/2 | 64 |
| 2 | 8 | 1/4 | 64 |
| 3 | 4 | 1/8 | 64 |
| 4 | 2 | 1/16 | 64 |
| 5 | 1 | 1/32 | 64 |
| 6 | 1/2 | 1/64 | 64 |
| 7 (tracking) | β_track from the calibration | β_track/256 | |

The integrator relaxes with a time constant of β/α cycles, so a gear is left only after its dwell and
at the end of the second quiet window in a row. Gear 0 dwells for `ACQ_DWELL` and gears 1 to 6 for
`GEAR_DWELL` cycles, but never for less than the table's 2β/α whatever the register holds. Windows of
`LOCK_WINDOW` cycles are counted from the gear's first cycle. A window is quiet when the magnitude of its
sum of e is below `LOCK_THRESHOLD` and the divider's Johnson phase moved by one 2 GHz clock at most. We
ask for two windows because a loop still ringing after a large frequency step balances the one window
in which its phase crosses zero. With the reset values and a settled loop the gears take 192 + 6·64 = 576
cycles. A gear that is not left within `TRACK_TIMEOUT` cycles is treated as tracking without lock (see
below).

## Gain calibration

In tracking gear with `CTRL.cal` set, `bwservo` sets β_track. A 15-bit LFSR (x^15 + x^14 + 1, started
from 0x4ee5 on every entry to tracking gear) gives a dither of +β/4 or −β/4 each cycle, which the filter
adds to y. Each cycle the calibration adds 1 to its count when `early` equals the sign of the dither that
reached y `CAL_LAG` edges before, and subtracts 1 otherwise. A larger loop gain shows more of the dither
at the detector, so a count above the target shrinks β and a count below grows it.

| phase | window | count compared with | step of β |
|---|---|---|---|
| first `CAL_FAST` windows | 512 cycles | 8 × count against `CAL_TARGET` | β/4 |
| after them | 4096 cycles | count against `CAL_TARGET` | β/16 |

A count equal to the target leaves β alone. After each step β is clamped to `BETA_MIN` to `BETA_MAX`
(0.1 to 0.6 LSB at reset). The new β is in place two edges after the window's last cycle, because the
step and the clamp take a cycle each. The first window starts `CAL_LAG` + 1 cycles into tracking gear, once the
history holds only dither that was applied. The count grows with the loop gain per cycle and with the time
each dither sign has acted on the tank when its sample is read, which is `CAL_LAG` less the loop's latency in
REF cycles. The latency from the sampling edge to the fine bank is two REF cycles plus the routed logic's code
path and the buffers into the bank, about 2.1 to 2.25 cycles, so at `CAL_LAG` = 4 each sign has acted for more
than a cycle and the loop's own correction of it has not yet arrived. At 3 a sign acts for less than a cycle,
by a share that the code path sets at each corner, so the count reads low and β settles high. Two cycles
short, the count reads about zero and β runs to `BETA_MAX`. One cycle long gains little, because the loop's
correction of the dither has begun to reach the sample. With the target of 90 the −3 dB point of the jitter
transfer lies near 2 to 2.6 MHz on average over model seeds (AITQ design notes, Loop).

The short windows are off at reset (`CAL_FAST` = 0), so β starts at `BETA_TRACK` and moves by β/16 a
long window. A 512-cycle window holds about 11 counts of signal against a spread of √512 ≈ 23, so its
decision is close to a coin toss. Twelve of them walked β in steps of a quarter to anywhere in its clamp.
In one model run at ss they left it at 0.10 LSB, and 1.4 ms later the long windows had brought it only
to 0.33 LSB of the 0.45 LSB that the count asked for. Even a long window reads its count
with a spread of about 64, so β wanders by 15 to 20 % rms with a correlation time of about 13 windows
(0.4 ms), and it takes about as long to settle from `BETA_TRACK`.

The LFSR does not start from 1, because from there it puts out long runs of one sign for several hundred
cycles, and the loop's memory turns them into a bias in the first windows. Outside tracking gear, or with
`CTRL.cal` clear, the dither is off and β_track is the `BETA_TRACK` register. HOLD freezes the LFSR, the
count and β. `CAL_COUNT` reads the last finished window's count.

When HOLD ends in tracking gear, the phase has drifted while the codes were held (about 130 ps in 1000
cycles with the model's DCO noise at tt), and the loop slews it back at β·K_F a cycle. The count of a
window in that time says nothing about the loop gain, so the sequencer pauses the calibration: windows
go on and `CAL_COUNT` follows them, but β keeps its value until the end of the second quiet window in a
row (as defined under Gears). Without the pause, twelve short windows moved β from 0.25 to 0.16 LSB during
the pull-in, and the phase still rang by 17 ps 20 µs after HOLD.

## Start-up

With `CTRL.preset` set, the sequencer takes coarse, fine, tail and start gear from the registers,
turns `bias_en` on, waits `BIAS_WAIT` cycles, releases `div_rst` on a REF edge and then steps the gears
down to tracking.

Without `preset` the full sequence runs at mid band (coarse 16, fine 256):

1. Bias on for `BIAS_WAIT` cycles, then the divider starts.
2. Tail trim: a 4-bit binary search that keeps the largest tail code for which neither `ahi_i` nor
   `ahi_q` is high. Each trial lasts `TRIM_WAIT` cycles.
3. Sequence check: `qlag` is sampled for 16 cycles and must be high in at least 12. Otherwise the
   bias is turned off for 16 cycles and back on, and the check repeats after `TRIM_WAIT` cycles. The
   third failed check reports failure.
4. Band search: a 5-bit binary search on the coarse code with one `bandcnt` window per code, with the
   fine code held at 256. A positive count means the DCO is fast and clears the bit under test. Of the
   two codes either side of the target, the one with the smaller count is kept, and one more window on
   it must read within `BAND_LIMIT` clocks or the search fails.
5. The divider is reset for one REF cycle (SYNC), which starts acquisition near zero phase, and the
   gears step down from the start gear.

A band count window that a gap in REF falls into is thrown away and counted again, because the Johnson
state moved by an unknown number of clocks while no REF edge sampled it.

With the model in `tests/rtl/tb_logic.sv` (230 fine LSB a coarse step, 105 kHz an LSB, one cycle of
detector retiming) a cold start locks after 1403 REF cycles (11.2 µs) with the reset values.

## Leaving the loop

The integrator held at an end code for 16 cycles in a row, in the same direction, is pinned.

| where | event | action |
|---|---|---|
| acquisition | pinned | HOP: the filter holds the end code for one `bandcnt` window. If the count does not show the DCO clearly past the target there (at most 0 when pinned high, at least 0 when pinned low), the coarse code moves one step that way, the fine code goes to 256 and the divider restarts (SYNC) |
| HOP | the count shows the DCO past the target at the end code | acquisition overshot: back to acquisition with no divider restart, and no further hop check until the integrator leaves the end code, so the phase can catch up there |
| HOP | the hop would pass code 0 or 31 | FAIL |
| gears 1 to 7 | pinned | back to acquisition through SYNC, with the codes in use |
| tracking | `lol` rises and `CTRL.relock` is set | SYNC, then the start gear with the codes in use |
| tracking | no lock for `TRACK_TIMEOUT` cycles | band search again, then acquisition, when `CTRL.relock` is set; FAIL otherwise |
| gears 0 to 6 | `TRACK_TIMEOUT` cycles in one gear | as the tracking timeout |
| tracking | REF missing (see below), then back | `lol` is set, so as for `lol` above |

Every action in the table except FAIL and the refused hop is a restart. Lock clears the count of
restarts, and a fifth restart without lock between reports failure instead. FAIL holds the codes and
never asserts lock. Note that the divider restarts on a REF edge, so DIV starts late by the delay of the
release, and acquisition must make up that phase.

`bandcnt` synchronises the divider's Johnson state `ph[7:0]` every REF cycle and decodes it to 0 to 15.
It assumes that each 2 GHz clock shifts `ph[i]` into `ph[i+1]` and the inverted `ph7` into `ph0`, so the
states read 0x00, 0x01, 0x03 … 0xff, 0xfe … 0x80. The modulo-16 step from one REF cycle to the next,
less 16, is the phase moved in 2 GHz clocks. A window adds the steps over `BAND_WINDOW` cycles, and the
lock detector takes every step. A counter that shifts the other way flips the sign of the result and the
band search then walks away from the target.

## Lock detection

In tracking gear `lockdet` looks at windows of `LOCK_WINDOW` cycles. A window passes when `sat` was never
set in it and the Johnson phase has moved by at most one 2 GHz clock since the run of passing windows began.
The first window of a run must also be balanced, that is the magnitude of its sum of e is below
`LOCK_THRESHOLD`. `lock` is asserted after `LOCK_RUN` passing windows in a row. We need the phase check
because one window of e can balance while the phase slips through whole DIV periods at a large frequency
error.

Only the first window is asked to balance because the later ones would mostly test the DCO's wander. When
every window of the run had to balance, one cold start of the model bench at tt (CI run at 2c18dcf) spent
4.6 µs in tracking gear with its phase error within 1 ps, because about half its windows summed to 16 or
more. With β held at 0.1 LSB and the calibration off, the same rule took 17.6 µs to lock at every corner.

Once `lock` is asserted, a window fails only on `sat` or on the phase moving by two clocks (1 ns) or more
since the run began. In tracking gear the bang-bang step is smaller than the DCO's
wander over a cycle, so a locked loop can hold one sign for a whole window (a run of the logic bench with
the phase-domain model saw sums of 24 to 32 in 2 % of the windows while locked, with the phase within
1 ps). A failing window clears `lock` and asserts `lol`, which stays until lock is asserted again. A step
of 60 fine LSB (6.3 MHz) in the model of `tests/rtl/tb_logic.sv` asserts `lol` within 115 cycles.

## Missing reference

The lock detector runs on REF, so without REF it would hold `lock` forever. `refcheck` (in `lockdet.sv`)
watches REF from the DIV side instead, because DIV keeps running from the free-running DCO. A flop on REF
toggles every edge, and two flops on DIV (`ph0`) bring the toggle over. A 4-bit counter on DIV is cleared
whenever the toggle moves and counts up otherwise. When it reaches 8, `missing` is set, and at the top
level it clears `lock` and sets `lol` through a gate, with no REF edge needed.

| figure | value |
|---|---|
| count that flags REF as missing | 8 DIV periods without a toggle |
| `lock` low and `lol` high after the last REF edge | at most 12 DIV periods (96 ns at lock), 10 in the benches |
| longest REF period that never trips it | 7 DIV periods |
| slowest DIV that never trips it | 0.55 times the REF frequency |

The margins matter at the ends of the range. Against a reference 20 % low, the top band runs DIV at 1.4
times REF, so a REF period lasts 1.4 DIV periods, far from 7. A DIV slower than REF misses some toggles,
and at exactly half REF it would see none. The bottom band against a reference 20 % high gives DIV at 0.73
times REF, where the sampled toggle still moves at least every second DIV edge.

When REF comes back, `missing` is brought over to REF through two flops as `gap`. While `gap` is high,
the lock detector starts again from no lock and sets `lol` (HOLD does not keep its lock through it), and
the sequencer throws away a band count window that was running. `missing` falls only once DIV has seen
`gap` through two more flops and REF edges again, so the REF side never misses a gap, however short.
From there on it is an ordinary loss of lock: with `CTRL.relock` set the sequencer goes through SYNC to
the start gear, and without it the tracking timeout reports failure. `lol` is set even if lock had not
been reached (REF stopped in the band search, for example), and as always it clears when lock is asserted.

If REF is missing from reset on, `rst_n` is never released, because its release needs REF edges, and
the logic stays in reset with the bias off.

## Modes

| `CTRL.mode` | behaviour |
|---|---|
| 0 AUTO (3 acts as AUTO) | runs the start-up sequence, then tracks |
| 1 HOLD | freezes the sequencer, filter, ΔΣ, calibration and lock detector, so every code holds. Back in AUTO the sequence carries on where it stopped, except that a gear's window of e starts again and the calibration pauses until the phase is pulled in |
| 2 MANUAL | the code outputs are `COARSE`, `FINE` and `TAIL`, bias on and divider running, loop open. `FINE` passes through the ΔΣ's code register, so it shows one REF edge after it is written. Leaving MANUAL restarts the sequence from the bias step |

## Registers

The bus writes on a REF edge when `we` is high, and `rdata` follows `addr` combinationally. Data are
16 bits and unused bits read 0. β values are in units of 2^−14 fine LSB (4096 = 1/4 LSB).

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [1:0] mode, [2] preset, [3] cal, [4] relock | 0x0008 | |
| 0x01 | COARSE | [4:0] | 16 | preset and MANUAL coarse code |
| 0x02 | FINE | [8:0] | 256 | preset and MANUAL fine code |
| 0x03 | TAIL | [3:0] | 8 | preset and MANUAL tail code, also the tail during the bias wait |
| 0x04 | START_GEAR | [2:0] | 0 | gear that the loop starts in |
| 0x05 | ACQ_DWELL | [15:0] | 192 | cycles in gear 0, at least 32 |
| 0x06 | GEAR_DWELL | [15:0] | 64 | cycles in each of gears 1 to 6, at least 64 |
| 0x07 | BIAS_WAIT | [15:0] | 125 | cycles from bias on to divider release |
| 0x08 | LOCK_WINDOW | [9:0] | 32 | cycles a lock window and a gear window |
| 0x09 | LOCK_THRESHOLD | [9:0] | 16 | a window of e is balanced when the magnitude of its sum is below this (for lock, only the first window of a run must be) |
| 0x0a | CAL_TARGET | [15:0] signed | 90 | calibration target, count in a 4096-cycle window |
| 0x0b | BETA_TRACK | [15:0] | 4096 | β_track with the calibration off, and where it starts |
| 0x0c | BAND_WINDOW | [7:0] | 64 | cycles a band count window |
| 0x0d | TRIM_WAIT | [15:0] | 40 | cycles a trim trial, and the settling time after a restart |
| 0x0e | BAND_LIMIT | [11:0] | 6 | largest count, in 2 GHz clocks a window, accepted after the search |
| 0x0f | CAL_LAG | [3:0] | 4 | lag D from the edge a dither sign reaches y to the edge whose `early` it is compared with, 1 to 15 |
| 0x10 | STATUS | [3:0] state, [4] lock, [5] lol, [6] fail, [7] sat, [8] track, [11:9] gear, [12] bias_en, [13] div_rst | read only | |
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

| state | code |
|---|---|
| IDLE | 0 |
| BIAS | 1 |
| TRIM | 2 |
| SEQCHK | 3 |
| BAND | 4 |
| ACQ | 5 |
| HOP | 6 |
| GEAR | 7 |
| TRACK | 8 |
| HOLD | 9 |
| MANUAL | 10 |
| RESTART | 11 |
| SYNC | 12 |
| FAIL | 15 |

## Clocks for the flow

`flow/aitq_logic.sdc` holds the constraints that `flow/run.tcl` gives the kit's stock OpenROAD flow. The design
has two clocks, REF on `clk` (8 ns) and DIV on `ph[0]` (7 ns, the top band at the fast corner). They are
asynchronous to each other. Every path that crosses between them starts at a flop and ends at the first flop
of a two-flop synchroniser (`toggle` into the DIV side, `missing` into the REF side and `gap` back into the
DIV side), and we bound each by a data-path maximum delay of 6 ns, under either clock's period, with no hold
check, rather than cutting them with clock groups. The two flops of each synchroniser must sit next to each
other with no logic between them.

The detector retimes `early` on the falling edge of REF, so it arrives half a period before the edge that
uses it (1 ns after the falling edge at most, in the SDC). Only the filter's final select takes it within
that half period. The sequencer and the lock detector see e and the filter's clamp flags through one more
flop on REF, so their decisions come one REF cycle after the sign that caused them, and `aitq/logic_model.py`
models that cycle.

`ph[0]` also goes to `bandcnt`'s synchroniser as data, like the other `ph` bits. The other `ph` bits, `qlag`,
`ahi_i` and `ahi_q` are asynchronous to REF and go straight into two-flop synchronisers, so they get a 2 ns
data-path bound and no hold check. `ph[0]` as data falls under the bound between the two clocks. DIV gets its
own small clock tree (12 flops in `refcheck`). `lock` and `lol` leave through a gate that the DIV-side
`missing` flop also drives. Their path from REF keeps the usual output delay, and the path from DIV falls
under the bound between the clocks. The DIV side's reset is the REF side's released reset, asserted
asynchronously and released through two flops on DIV, and its recovery path falls under the same bound.

The register bus and the code and status outputs have 2 ns of input and output delay against REF. `rst_n`
asserts asynchronously and is released through two flops on REF, so its port has no timing. Both edges carry
a 5 % derate. A REF 20 % high (6.7 ns) only needs the band search to report failure, and the flow does not
time it.

## Running it inside ngspice

`benches/cosim/aitq_cosim.sv` wraps `aitq_logic` for `d_cosim` with one input and one output vector.
`make rtl` builds it into `build/rtl/aitq_cosim.vvp`.

| din | signal | dout | signal |
|---|---|---|---|
| [0] | REF | [4:0] | coarse |
| [1] | rst_n | [13:5] | fine |
| [2] | early | [17:14] | tail |
| [3] | qlag | [18] | bias_en |
| [4] | ahi_i | [19] | div_rst |
| [5] | ahi_q | [20] | lock |
| [13:6] | ph[7:0] | [21] | lol |
| | | [22] | track |
| | | [23] | sat |
| | | [24] | fail |
| | | [27:25] | gear |

`d_cosim` connects the first node of each list to the top bit of the vector, so the node lists run
from bit 13 (and bit 27) down to bit 0. On the rising edge of `rst_n` the wrapper writes the run's
presets through the bus on its own 100 GHz clock, which takes 240 ps, and hands the clock back to REF
while REF is low. `rst_n` must therefore rise while REF is low and at least 0.25 ns before the next
rising REF edge. The divider is released on REF edge number `biaswait` after that, which must be 1 or
more. The presets are plusargs given in `sim_args` after the image. Keep them and the image path in
lower case, because ngspice lowers the case of `sim_args`.

| plusarg | register | wrapper default |
|---|---|---|
| `+preset=` | CTRL.preset | 1 |
| `+mode=`, `+relock=` | CTRL | 0 |
| `+cal=` | CTRL.cal | 1 |
| `+coarse=`, `+fine=`, `+tail=` | COARSE, FINE, TAIL | 16, 256, 8 |
| `+gear=` | START_GEAR | 0 |
| `+acqdwell=`, `+geardwell=` | ACQ_DWELL, GEAR_DWELL | 192, 64 |
| `+biaswait=` | REF edges to divider release | 1 |
| `+window=`, `+threshold=`, `+lockrun=` | LOCK_WINDOW, LOCK_THRESHOLD, LOCK_RUN | 32, 16, 4 |
| `+caltarget=`, `+beta=`, `+lag=` | CAL_TARGET, BETA_TRACK, CAL_LAG | 90, 4096, 4 |
| `+betamin=`, `+betamax=`, `+calfast=` | BETA_MIN, BETA_MAX, CAL_FAST | 1638, 9830, 0 |
| `+bandwindow=`, `+trimwait=`, `+bandlimit=` | BAND_WINDOW, TRIM_WAIT, BAND_LIMIT | 64, 40, 6 |
| `+tracktimeout=` | TRACK_TIMEOUT | 2048 |

`benches/cosim/smoke.sp` is a small example. It holds `early` low and shows the fine code climbing
from its preset of 100 (136 at 40 ns, 176 at 200 ns). Run it from the repository root after `make rtl`.

## Python model

`aitq/logic_model.py` holds `LoopFilter`, a bit-true copy of the filter, the ΔΣ, the gear stepping and the
calibration from the first loop cycle of a preset start. Each call of `step(early)` is one REF edge and
returns the fine code after it, as the RTL puts it out. Its attributes `integrator`, `y`, `beta` and
`dither` are integers in 2^−14 LSB, and `sat` and `gear` are as in STATUS. The model takes the Johnson
phase as still, so it counts every balanced window as quiet. The hop, the returns to acquisition, lock
and the tracking timeout are not in the model. An integrator pinned for 16 cycles, or a gear held for
`TRACK_TIMEOUT` cycles, raises `SequencerAction`, because the RTL leaves the loop there. The LFSR
starts from 0x4ee5 unless `lfsr_seed` says otherwise.

```python
from aitq.logic_model import LoopFilter
loop = LoopFilter(fine=300, gear=7, beta_track=4096, calibrate=True, lag=3)
fine = loop.step(early=True)
```

## Tests

`make test-rtl` runs `tests/test_rtl.py`, which builds and runs the self-checking Icarus testbenches in
`tests/rtl/`, runs the smoke deck in ngspice and checks that Yosys synthesises `aitq_logic` with no
latch. `tests/test_bittrue.py` feeds one closed-loop sign sequence of 11,500 cycles, through every gear and
six calibration windows, to the RTL and to `LoopFilter` and compares the fine code, β, gear and `sat` on
every cycle.

`python3 benches/logic_reset.py` runs the reset test on the RTL and on the gate netlist that Yosys
synthesises from it (`synth -top aitq_logic`, written with `write_verilog -noattr`). The testbench
starts from power-up x, writes presets, locks around a small phase model, and goes through HOLD, MANUAL,
a cold start with trim, sequence check and band search, and a gap of 40 DIV periods in REF. Its `ph`
runs as DIV throughout, so the DIV side's reset and synchronisers are exercised. It prints
`reset_x_outputs`, the number of output bits (of 44, `rdata` included while every address is read in
turn) that were ever x or z from reset on, for each run and in total. A run that misses one of BIAS,
TRIM, SEQCHK, BAND, ACQ, GEAR, TRACK, HOLD and MANUAL, never locks, or does not clear `lock` and set `lol`
in the REF gap, fails the bench.

The logic bench (`benches/logic.py`) closes the RTL around the phase-domain model through cocotb. The
model gives the Johnson state at each REF edge only, so `tests/cocotb/closed_top.sv` inverts `ph` from 2
to 6 ns after each edge, which makes `ph0` a DIV clock of one REF period. With REF stopped, the bench
steps the model on the REF grid and inverts `ph` itself.

Note that from one cycle to the next the fine code can step by anything less than 2β + α + 2 LSB in
gears 0 to 6 (67 in acquisition gear), because the kick reverses with e and the ΔΣ residue adds less
than 2 LSB. The dither adds β/2 in tracking gear, where the step is at most 2 LSB at β = 1/4. The
end-code bench holds the code to that bound.
