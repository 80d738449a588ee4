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
 div2_cml ◄── I tank        cgm_bias ─► tail_dac ─ vbp ─► PMOS tails, centre taps       │
                            peak_det and amp_cmp on each tank ──────────────────────────┤
  ┌─────────────────────────── qdco ─────────────────────────────┐                      │
  │  coil_i  core_i  <== coupling with phase lag ==>  core_q  coil_q │  bbpd (Q against I) ─┘
  │  cbank (5-bit MIM, both tanks)      fbank x2 (9-bit varactors) │ ─► clkbuf x4 ─► 16 samplers
  └────────────────────────────────────────────────────────────────┘
```

The oscillator has two NMOS cores fed from PMOS tails at their coils' centre taps, so the tanks rest near
0.5 V. The loop is a bang-bang PLL with gears. The proportional step is a fraction of a fine-bank step,
realised by a first-order ΔΣ on the fine code, and in tracking gear a background calibration sets β from the
correlation of the detector's output with a small pseudo-random dither. Lock is judged on the divider's
Johnson phase as well as on the detector's output. The design is explained in `doc/design.md`, the logic and
its registers in `rtl/README.md`, the review of the plan in `doc/design_review.rst`, and the design failures met
so far in `doc/failures.md`.

## Results

The two coarse banks are drawn (`layout/cbank.py`, picture in `doc/cbank_layout.png`), and every bench that
includes the DCO simulates their capacitance-only extraction. Every other block is a schematic with estimated
wire loads. Every figure below comes from one run of `.ci/run` in a clean clone at commit 6d906a8 (`signoff
run` on `signoff/aitq.toml` and `signoff/cbank.toml`), and says whether it comes from transistors with the
extracted banks, from the phase-domain model fitted to transistor block runs at the same corner, or from a
behavioural run fitted at the corner. A dash marks a corner at which the row is not judged. Figures that miss
their limit are in bold. The datasheet for integrators is `doc/datasheet.md`.

| row (limit) | tt | ss | ff | sf | fs | bench and source |
|---|---|---|---|---|---|---|
| band_low (≤ 3.9 GHz) | 3.657 | 3.529 | 3.792 | – | – | dco, transistors, extracted banks |
| band_high (≥ 4.1 GHz) | 4.375 | 4.256 | 4.499 | – | – | dco, transistors, extracted banks |
| band_overlap (≥ 1 MHz) | 19.8 | 16.9 | 28.8 | – | – | dco, transistors, extracted banks |
| fine_step (≤ 250 kHz) | 120 | 114 | 158 | – | – | dco, transistors, extracted banks |
| fine_span (≥ 1.5) | 1.90 | 1.67 | 2.42 | – | – | dco, transistors, extracted banks |
| oxide_stress (≤ 1.65 V) | 1.21 | 1.15 | 1.27 | – | – | dco, transistors, extracted banks, one tail code above the trimmed code |
| iq_cap_mismatch (≤ 500 aF) | 0 | 0 | 0 | – | – | cbank, AC at 4 GHz on Magic's extraction of the banks alone, every code (printed to 0.1 aF) |
| iq_phase (≤ 3°) | **3.99** | **3.01** | **3.96** | **4.05** | **3.76** | iq, transistors, extracted banks, worst of 20 mismatch samples |
| iq_phase_stretch (≤ 1.5°) | **3.99** | **3.01** | **3.96** | **4.05** | **3.76** | the same iq runs |
| dither (≤ 5 ps) | 1.63 | 1.93 | 1.38 | – | – | model |
| rj (≤ 1.5 ps) | 0.231 | 0.314 | 0.194 | – | – | model estimate |
| rj_stretch (≤ 1.2 ps) | 0.231 | 0.314 | 0.194 | – | – | the same model runs |
| cold_lock (≤ 20 µs) | 14.30 | 12.26 | 11.49 | – | – | model, RTL in Icarus around the model, worst of four start phases |
| tracking_bw (1 to 4 MHz) | 2.57 | 1.58 | 3.91 | – | – | model |
| peaking (≤ 1 dB) | 0.31 | 0.47 | 0.33 | – | – | model |
| tracking_bw_refjitter (1 to 4 MHz) | 1.44 | 1.20 | 2.20 | – | – | model with 0.5 ps rms of white REF jitter, β read after 0.4 ms |
| peaking_refjitter (≤ 1 dB) | 0.46 | 0.51 | 0.38 | – | – | the same model runs |
| loop_lock (1) | 1 | 1 | 1 | – | – | loop, behavioural settling run of 640 cycles and the transistor check pair on the extracted banks |
| loop_lock_tt (1) | 1 | – | – | – | – | the same tt run |
| model_match (≤ 20 %) | 8.7 | 2.4 | 10.7 | – | – | loop, model against the transistor check pair |
| power (≤ 90 mW) | 23.3 | – | – | – | – | loop, transistor check pair with lane loads |
| logic_bench (0) | 0 | – | – | – | – | logic, RTL in Icarus around the model (610 cases) |
| logic_reset (0) | 0 | – | – | – | – | logic, RTL and Yosys netlist in Icarus |
| flow_route (0) | not run | – | – | – | – | the OpenROAD flow is not built |
| flow_setup (≥ 0 ns) | not run | – | – | – | – | the OpenROAD flow is not built |
| flow_hold (≥ 0 ns) | not run | – | – | – | – | the OpenROAD flow is not built |

The drawn block passes DRC with no error and matches its schematic in LVS (159 devices, 11 ports), and it is
186 µm × 143 µm (26,564 µm²). The planted layout fault, one MIM left out of the Q half, fails LVS. In the loop
bench the behavioural settling run locked at 3.06, 3.32 and 3.06 µs at tt, ss and ff. The check pair's phase
slope was 1.131, 0.840 and 1.148 times K_F·T_REF/f0, against a null floor of 0.041, 0.034 and 0.086 ps, and
the DCO drifted by −4.24, −2.36 and −5.42 fine LSB over the pair's first DIV period. The check pair drew 23.3,
20.0 and 26.6 mW. The I/Q error comes mostly from the clock buffers' delay mismatch (0.66 ps sigma at tt in the
`clkbuf` block bench, a schematic run outside CI on the buffer of c9816bd), and the tanks alone read up to 3.25° on the drawn banks. Every sample's mismatch draw
changed with the netlist, so the samples cannot be compared one to one with the run on the schematic banks
(3.19, 2.79, 3.73, 3.00 and 3.41°, CI run at 8b00d95).

`signoff/pending`, which CI prints, lists every row and item that is still open with its reason.

The run took 3135 s of wall time and 246 CPU-minutes on an 8-core machine (`.ci/run` prints both). The dco
bench reported 11.6, 12.3 and 11.5 CPU-minutes at tt, ss and ff, the loop bench 21.4, 20.5 and 22.2 (the check
pair 8.3 to 9.5 of them), and the iq bench 0.62 to 0.79 a sample in ngspice, averaged at each corner (69
CPU-minutes for its 100 samples). The logic bench took 3.9 CPU-minutes, and the model bench prints no CPU time
of its own. The three planted faults of `signoff/aitq.toml` took 865 s of wall time, since each reruns its
row's bench at every corner of the row. `signoff/cbank.toml` with its layout fault took about 40 s of wall time
in the run, and 1.3 CPU-minutes in a separate run at 8ec8737. A 2-core machine would need about 125 minutes
for the whole run, over CI's limit of 120, so `ci_cpu_budget` stays on the pending list.

## Set-up and use

Two commands do all the set-up on a fresh machine. Each installs the Python packages it needs
(`requirements.txt`) and builds the logic for ngspice's `d_cosim` from source.

| command | what it does |
|---|---|
| `make loop` | the main job: the loop bench at tt, printing its figures and the rows it meets |
| `make model` | the model bench at tt, printing its block figures and the model's rows |
| `make layout` | draws the coarse banks into `build/layout/cbank.gds`; `make layout-picture` redraws `doc/cbank_layout.png` from it |
| `make extracted` | draws the banks, extracts them with `signoff extract` and reduces the extraction for the loop decks |
| `make crossings` | outside CI: the block benches, `dco` and two `iq` samples at the four range crossings, written to `doc/crossings.md` |
| `make test` | the project's tests (pytest, the Icarus benches of the logic), the drawn banks and their reduced extraction, then `signoff run` on each configuration in `signoff/`, then the open items |

The project needs the `signoff` command, which is installed on the machine and is not part of this
repository. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list. The tools it uses are ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog 13,
Yosys, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`.
The Python packages are NumPy, SciPy, pytest, Matplotlib and cocotb, which runs the logic in Icarus around the
phase-domain model.

While working on one bench, run it alone at one corner:

```
make rtl
signoff sim signoff/aitq.toml loop --corner tt
```

## Layout of the repository

| folder | contents |
|---|---|
| `layout/` | the coarse banks' drawing (`cbank.py`), its picture (`picture.py`) and the reduction of its extraction for the loop decks (`reduce.py`) |
| `spice/` | one leaf cell a file, `qdco.spice` and `pll.spice` (the parents, with estimated wire loads), and `behavioural/` (the fitted oscillator for the loop's settling run) |
| `rtl/` | the loop logic and its description |
| `benches/` | command benches (`cbank.py` for the drawn banks, `dco.py`, `loop.py`, `model.py` with its cocotb cold starts in `model_cold.py`, `iq.py`, `logic.py`, `logic_reset.py`, and the buffer's block bench `clkbuf.py`), block decks in `blocks/`, the range-crossing corners in `crossings.toml`, and the `d_cosim` wrapper in `cosim/` |
| `aitq/` | ngspice runner (`sim.py`), code and bias source lines (`codes.py`), waveform measurements (`measure.py`), the detector bench (`detector.py`), the crossings runner and table (`crossings.py`), the phase-domain model (`model.py`, `logic_model.py`, `noise.py`, `fit.py`) and the closed logic runs (`closed.py`) |
| `signoff/` | the configurations (`aitq.toml` for the loop, its blocks and the model, `cbank.toml` for the drawn banks), the locked limits, the planted faults and the pending list |
| `tests/` | pytest files, Icarus testbenches in `rtl/`, cocotb cases in `cocotb/`, and test inputs in `cases/` |
| `doc/` | the datasheet, design notes, the phase-noise estimate with its generator, the layout picture, the review table and the failure log |
