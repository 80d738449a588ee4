# AITQ loop logic

The loop logic turns the bang-bang detector's sign into DCO codes. Everything runs on the 125 MHz
reference. `rst_n` asserts asynchronously and is released through two flops on REF, so a bus write in
the first two REF cycles after release is lost.

Each REF edge samples `early` (1 when the divided clock came before REF, so the DCO is fast). On that
edge the filter `dlf` moves its integrator I by α and registers y = I + β·e, both against `early`. On
the next edge `dsm` turns y into the 9-bit fine code, so the code moves one REF cycle plus a
clock-to-output delay after the edge that sampled `early`. We pay that cycle because the adder of the
filter and the adder of the ΔΣ in series do not fit in 8 ns at the slow corner. I and y are unsigned
9.14 fixed point and are clamped at 0 and 512 − 2^−14, so the fine code can never wrap. A clamp sets
`sat`.

## Gears

| gear | β (fine LSB) | α (fine LSB a cycle) |
|---|---|---|
| 0 (acquisition) | 32 | 2 |
| 1 | 16 | 1/2 |
| 2 | 8 | 1/8 |
| 3 | 4 | 1/32 |
| 4 | 2 | 1/128 |
| 5 | 1 | 1/256 |
| 6 | 1/2 | 1/512 |
| 7 (tracking) | β_track, 1/4 at reset | β_track/256 |

In tracking gear `bwservo` can set β_track. Over windows of 256 cycles it counts agreements minus
disagreements of e[n] and e[n−1]. When the count is above `SERVO_SET`, long runs of one sign show too
little loop gain and β grows by 1/16. When it is below, β shrinks by 1/16. β stays between 1/32 and
2 LSB. With the servo off, or outside tracking gear, β_track is the `BETA_TRACK` register.

## Start-up

With `CTRL.preset` set, the sequencer takes coarse, fine, tail and start gear from the registers,
turns `bias_en` on, waits `BIAS_WAIT` cycles, releases `div_rst` on a REF edge and then steps the gears
down to tracking. Each gear lasts `GEAR_DWELL` cycles, except gear 0 which lasts `ACQ_DWELL`.

Without `preset` the full sequence runs at mid band (coarse 16, fine 256):

1. Bias on for `BIAS_WAIT` cycles, then the divider starts.
2. Tail trim: a 4-bit binary search that keeps the largest tail code for which neither `ahi_i` nor
   `ahi_q` is high. Each trial lasts `TRIM_WAIT` cycles.
3. Sequence check: `qlag` is sampled for 16 cycles and must be high in at least 12. Otherwise the
   bias is turned off for 16 cycles and back on, and the check repeats after `TRIM_WAIT` cycles. The
   third failed check reports failure.
4. Band search: a 5-bit binary search on the coarse code with one `bandcnt` window per code. A positive
   count means the DCO is fast and clears the bit under test. Of the two codes either side of the
   target, the one with the smaller count is kept, and one more window on it must read within
   `BAND_LIMIT` clocks or the search fails.
5. The divider is reset for one REF cycle, which starts acquisition near zero phase, and the gears
   step down from the start gear.

In acquisition gear, an integrator held at an end code for 16 cycles in a row hops the coarse code
one step that way, re-centres the fine code and resynchronises the divider. A hop past code 0 or 31
reports failure. With `CTRL.relock` set, a loss of lock in tracking gear resynchronises the divider
and starts again from the start gear with the codes in use.

With the model used in `tests/rtl/tb_logic.sv` (230 fine LSB a coarse step, 105 kHz an LSB), a cold
start locks after about 1115 REF cycles (8.9 µs) with the reset values.

`bandcnt` synchronises the divider's Johnson state `ph[7:0]` every REF cycle and decodes it to 0 to 15.
It assumes that each 2 GHz clock shifts `ph[i]` into `ph[i+1]` and the inverted `ph7` into `ph0`, so the
states read 0x00, 0x01, 0x03 … 0xff, 0xfe … 0x80. The modulo-16 step from one REF cycle to the next,
less 16, is added up over `BAND_WINDOW` cycles. A counter that shifts the other way flips the sign of
the result and the band search then walks away from the target.

## Lock detection

In tracking gear `lockdet` adds up e over windows of `LOCK_WINDOW` cycles. A window passes when the
magnitude of the sum is below `LOCK_THRESHOLD` and `sat` was never set in it. Once `lock` is asserted the
limit is half as much again (24 for the reset value of 16), so a loop whose integrator is still settling in
tracking gear does not chatter. `lock` is asserted after a
passing window and cleared by a failing one, and a failing window while locked asserts `lol`, which
stays until the next passing window. Note that one window can pass while the phase slips through zero
at a large frequency error, so a single `lock` pulse is not proof of lock.

## Modes

| `CTRL.mode` | behaviour |
|---|---|
| 0 AUTO (3 acts as AUTO) | runs the start-up sequence, then tracks |
| 1 HOLD | freezes the sequencer, filter, ΔΣ, servo and lock detector, so every code holds. Back in AUTO the sequence carries on where it stopped |
| 2 MANUAL | the code outputs are `COARSE`, `FINE` and `TAIL`, bias on and divider running, loop open. Leaving MANUAL restarts the sequence from the bias step |

## Registers

The bus writes on a REF edge when `we` is high, and `rdata` follows `addr` combinationally. Data are
16 bits and unused bits read 0.

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [1:0] mode, [2] preset, [3] servo, [4] relock | 0 | |
| 0x01 | COARSE | [4:0] | 16 | preset and MANUAL coarse code |
| 0x02 | FINE | [8:0] | 256 | preset and MANUAL fine code |
| 0x03 | TAIL | [3:0] | 8 | preset and MANUAL tail code, also the tail during the bias wait |
| 0x04 | START_GEAR | [2:0] | 0 | gear that the loop starts in |
| 0x05 | ACQ_DWELL | [15:0] | 192 | cycles in gear 0 |
| 0x06 | GEAR_DWELL | [15:0] | 32 | cycles in each of gears 1 to 6 |
| 0x07 | BIAS_WAIT | [15:0] | 125 | cycles from bias on to divider release |
| 0x08 | LOCK_WINDOW | [9:0] | 32 | cycles a lock window |
| 0x09 | LOCK_THRESHOLD | [9:0] | 16 | a window passes when the magnitude of the sum of e is below this, or below 1.5 times this while locked |
| 0x0a | SERVO_SET | [9:0] signed | 0 | servo set value, agreements minus disagreements in 256 cycles |
| 0x0b | BETA_TRACK | [15:0] | 4096 | β in tracking gear in units of 2^−14 LSB (4096 = 1/4 LSB) |
| 0x0c | BAND_WINDOW | [7:0] | 64 | cycles a band count window |
| 0x0d | TRIM_WAIT | [15:0] | 40 | cycles a trim trial, and the settling time after a restart |
| 0x0e | BAND_LIMIT | [11:0] | 6 | largest count, in 2 GHz clocks a window, accepted after the search |
| 0x10 | STATUS | [3:0] state, [4] lock, [5] lol, [6] fail, [7] sat, [8] track, [11:9] gear, [12] bias_en, [13] div_rst | read only | |
| 0x11 | COARSE_USED | [4:0] | read only | coarse code on the outputs |
| 0x12 | FINE_USED | [8:0] | read only | fine code on the outputs |
| 0x13 | TAIL_USED | [3:0] | read only | tail code on the outputs |
| 0x14 | BETA_USED | [15:0] | read only | β_track in use |
| 0x15 | BAND_ERROR | [11:0] sign-extended | read only | last band count |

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
presets through the bus on its own 100 GHz clock, which takes 180 ps, and hands the clock back to REF
while REF is low. `rst_n` must therefore rise while REF is low and at least 0.2 ns before the next
rising REF edge. The divider is released on REF edge number `biaswait` after that, which must be 1 or
more. The presets are plusargs given in `sim_args` after the image. Keep them and the image path in
lower case, because ngspice lowers the case of `sim_args`.

| plusarg | register | wrapper default |
|---|---|---|
| `+preset=` | CTRL.preset | 1 |
| `+mode=`, `+servo=`, `+relock=` | CTRL | 0 |
| `+coarse=`, `+fine=`, `+tail=` | COARSE, FINE, TAIL | 16, 256, 8 |
| `+gear=` | START_GEAR | 0 |
| `+acqdwell=`, `+geardwell=` | ACQ_DWELL, GEAR_DWELL | 192, 32 |
| `+biaswait=` | REF edges to divider release | 1 |
| `+window=`, `+threshold=` | LOCK_WINDOW, LOCK_THRESHOLD | 32, 16 |
| `+servoset=`, `+beta=` | SERVO_SET, BETA_TRACK | 0, 4096 |
| `+bandwindow=`, `+trimwait=`, `+bandlimit=` | BAND_WINDOW, TRIM_WAIT, BAND_LIMIT | 64, 40, 6 |

`benches/cosim/smoke.sp` is a small example. It holds `early` low and shows the fine code climbing
from its preset of 100 (136 at 40 ns, 176 at 200 ns). Run it from the repository root after `make rtl`.

## Tests

`make test-rtl` runs `tests/test_rtl.py`, which builds and runs the self-checking Icarus testbenches in
`tests/rtl/`, runs the smoke deck in ngspice and checks that Yosys synthesises `aitq_logic` with no
latch. `python3 benches/logic_reset.py` runs the reset test and prints `reset_x_outputs`.

Note that from one cycle to the next the fine code can step by anything less than 2β + α + 2 LSB
(67 in acquisition gear, 2 in tracking gear), because the kick reverses with e and the ΔΣ residue adds
less than 2 LSB. The end-code bench holds the code to that bound.
