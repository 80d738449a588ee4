# AITQ

AITQ is a 4.000 GHz quadrature clock IP for the receiver of a serial transceiver on IHP SG13G2 (1.2 V ±5 %,
junction −40 to 125 °C). One bang-bang digital PLL locks an LC quadrature DCO to a 125 MHz reference with a fixed
divide of 32. Four CML-to-CMOS buffers drive the I, Q, Ib and Qb clocks to four 8 Gb/s half-rate lanes, which
sample data on I and Ib and edges on Q and Qb. The four phases come from two coupled LC tanks, not from a divider
at 8 GHz.

```
 REF 125 MHz ─► kit buffer ─► bbpd ─ e ─► logic (SystemVerilog, REF domain)
                                ▲           dlf, dsm, seq, lockdet, bwservo, bandcnt, regs
 div16_tspc (Johnson) ─ ph0 ────┘            │ coarse[4:0]   │ fine[8:0]   │ tail[3:0]   ▲ ahi_i, ahi_q, qlag
      ▲ ck2 2 GHz                            ▼ (kit cells)   ▼             ▼             │
 div2_cml ◄── I tank        cgm_bias ─► tail_dac ─ vbt ─► core tails                    │
                            peak_det and amp_cmp on each tank ──────────────────────────┤
  ┌─────────────────────────── qdco ─────────────────────────────┐                      │
  │  coil_i  core_i  <== coupling with phase lag ==>  core_q  coil_q │  bbpd (Q against I) ─┘
  │  cbank (5-bit MIM, both tanks)      fbank x2 (9-bit varactors) │ ─► clkbuf x4 ─► 16 samplers
  └────────────────────────────────────────────────────────────────┘
```

The loop is a constant-bandwidth bang-bang PLL. The proportional step is a fraction of a fine-bank step,
realised by a first-order ΔΣ on the fine code, and a servo sets β from the sign autocorrelation of the
detector output. The design and its budgets are in `doc/design.md`, the review of the plan in
`doc/design_review.rst`, and the design failures met so far in `doc/failures.md`.

## Results

Each figure names the run that made it and whether it comes from transistors (schematic with estimated
wire loads), a behavioural run fitted at the corner, or the model. Nothing is drawn yet, so no figure comes
from an extracted layout.

The figures below come from one `signoff run signoff/aitq.toml` in a clean clone (CI's `.ci/run`), on
transistors: every block as a SPICE schematic on the kit's devices with estimated wire loads (`cparasitic`),
nothing extracted. The loop figures come from the `loop` bench's two runs, named in the table. At ff the loop
bench passed its 30-minute time-out in that run, so its ff figures are from the same bench's settling run and
a separate ngspice run of its ten-cycle deck from that run's folder.

| row (limit) | tt | ss | ff | run and source |
|---|---|---|---|---|
| band_low (≤ 3.9 GHz) | 3.635 | 3.496 | 3.764 | `dco` bench, transistors |
| band_high (≥ 4.1 GHz) | 4.414 | 4.291 | 4.541 | `dco` bench, transistors |
| band_overlap (≥ 1 MHz) | 24.9 | 18.2 | 32.3 | `dco` bench, transistors |
| fine_step (≤ 250 kHz) | 147 | 122 | 158 | `dco` bench, transistors |
| fine_span (≥ 1.5) | 2.22 | 1.89 | 2.46 | `dco` bench, transistors |
| oxide_stress (≤ 1.65 V) | **1.90** | 1.63 | **2.11** | `dco` bench, transistors; unmet at tt and ff |
| loop_lock, loop_lock_tt (1) | 1 | 1 | 1 | `loop` bench: behavioural settling run plus ten transistor cycles |
| power (≤ 90 mW) | 25.8 | 22.2 | 29.3 | `loop` bench, ten-cycle transistor run with lane loads, logic excluded; the row is at tt |
| logic_reset (0) | 0 | | | `logic` bench, Icarus |

The settling run steps REF by 25 ps with DIV early (25.6, 26.1 and 25.7 ps at tt, ss and ff), settles in
gear 3 and reaches tracking gear after 448 REF cycles. The lock detector asserted at 3.83, 4.60 and 3.90 µs
and held to the end of the 720-cycle run. In the ten-cycle transistor run every DIV period held 32 tank
cycles and the first correction raised the fine code by 4 LSB (β of gear 3) with DIV late. The DCO ran about
2.5 MHz faster at tt (about 6 MHz at ff) than the preset fit predicted, so the error after five cycles
(−23.2 ps at tt, 2.6 ps at ss, −56.6 ps at ff) shows that offset as well as the correction. The bench's sign test (first step up, error lower after five
cycles) is weaker than it should be, since such an offset alone can lower the error. A fit of the phase slope
against the fine code over the tt run, computed outside the bench from its waveforms,
gives 0.231 ps a cycle for each LSB at tt and 0.194 at ff, against 0.216 and 0.231 expected from the fine
step, with the right sign. The slice of the whole transistor deck ran at
13 to 16 ms a step, which would make the settling run 4 to 8 hours a corner on transistors.

The I/Q rows, the phase-domain model's rows (dither, rj, cold_lock, tracking_bw, peaking, model_match), the
logic bench closed around the model and the OpenROAD flow rows are not built yet.

Rows not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints.

## Set-up and use

Two commands do all the set-up on a fresh machine. Each installs the Python packages it needs
(`requirements.txt`) and builds the logic for ngspice's `d_cosim` from source.

| command | what it does |
|---|---|
| `make loop` | the main job: the loop bench at the typical corner, printing its figures and the rows it meets |
| `make test` | the project's tests (pytest, the Icarus benches of the logic), then `signoff run` on each configuration in `signoff/`, then the open items |

The project needs the `signoff` command, which is installed on the machine and is not part of this
repository. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list. The tools it uses are ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog 13,
Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are NumPy, SciPy, pytest and Matplotlib.

While working on one bench, run it alone at one corner:

```
make rtl
signoff sim signoff/aitq.toml loop --corner tt
```

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf cell a file, `qdco.spice` and `pll.spice` (the parents, with estimated wire loads), and `behavioural/` (the fitted oscillator for the settling run) |
| `rtl/` | the loop logic |
| `benches/` | command benches (`dco.py`, `loop.py`, `logic_reset.py`), block decks in `blocks/`, and the `d_cosim` wrapper in `cosim/` |
| `aitq/` | ngspice runner and waveform measurements used by the benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest files, Icarus testbenches in `rtl/`, and test inputs in `cases/` |
| `doc/` | design notes, the review table and the failure log |
