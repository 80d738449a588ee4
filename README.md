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

Nothing is drawn yet, so no figure comes from an extracted layout. Every figure below comes from one run of
`.ci/run` (`signoff run signoff/aitq.toml`) in a clean clone at commit 8b00d95, and says whether it comes from
transistors (the schematic with estimated wire loads), from the phase-domain model fitted to transistor block
runs at the same corner, or from a behavioural run fitted at the corner. A dash marks a corner at which the row
is not judged. Figures that miss their limit are in bold.

| row (limit) | tt | ss | ff | sf | fs | bench and source |
|---|---|---|---|---|---|---|
| band_low (≤ 3.9 GHz) | 3.578 | 3.447 | 3.717 | – | – | dco, transistors |
| band_high (≥ 4.1 GHz) | 4.321 | 4.192 | 4.456 | – | – | dco, transistors |
| band_overlap (≥ 1 MHz) | 17.5 | 15.6 | 25.5 | – | – | dco, transistors |
| fine_step (≤ 250 kHz) | 120 | 109 | 154 | – | – | dco, transistors |
| fine_span (≥ 1.5) | 1.84 | 1.61 | 2.31 | – | – | dco, transistors |
| oxide_stress (≤ 1.65 V) | 1.20 | 1.14 | 1.26 | – | – | dco, transistors, one tail code above the trimmed code |
| iq_phase (≤ 3°) | **3.19** | 2.79 | **3.73** | **3.004** | **3.41** | iq, transistors, worst of 20 mismatch samples |
| iq_phase_stretch (≤ 1.5°) | **3.19** | **2.79** | **3.73** | **3.004** | **3.41** | the same iq runs |
| dither (≤ 5 ps) | 1.72 | 1.91 | 1.41 | – | – | model |
| rj (≤ 1.5 ps) | 0.266 | 0.304 | 0.195 | – | – | model estimate |
| rj_stretch (≤ 1.2 ps) | 0.266 | 0.304 | 0.195 | – | – | the same model runs |
| cold_lock (≤ 20 µs) | 14.56 | 12.26 | 12.26 | – | – | model, RTL in Icarus around the model, worst of four start phases |
| tracking_bw (1 to 4 MHz) | 2.22 | 1.63 | 3.70 | – | – | model |
| peaking (≤ 1 dB) | 0.33 | 0.45 | 0.24 | – | – | model |
| tracking_bw_refjitter (1 to 4 MHz) | 1.38 | 1.18 | 2.08 | – | – | model with 0.5 ps rms of white REF jitter, β read after 0.4 ms |
| peaking_refjitter (≤ 1 dB) | 0.44 | 0.55 | 0.38 | – | – | the same model runs |
| loop_lock (1) | 1 | 1 | 1 | – | – | loop, behavioural settling run of 640 cycles and the transistor check pair |
| loop_lock_tt (1) | 1 | – | – | – | – | the same tt run |
| model_match (≤ 20 %) | 8.8 | 3.8 | 9.0 | – | – | loop, model against the transistor check pair |
| power (≤ 90 mW) | 23.3 | – | – | – | – | loop, transistor check pair with lane loads |
| logic_bench (0) | 0 | – | – | – | – | logic, RTL in Icarus around the model (610 cases) |
| logic_reset (0) | 0 | – | – | – | – | logic, RTL and Yosys netlist in Icarus |
| flow_route (0) | not run | – | – | – | – | the OpenROAD flow is not built |
| flow_setup (≥ 0 ns) | not run | – | – | – | – | the OpenROAD flow is not built |
| flow_hold (≥ 0 ns) | not run | – | – | – | – | the OpenROAD flow is not built |

In the loop bench the behavioural settling run locked at 3.06, 3.32 and 3.06 µs at tt, ss and ff. The check
pair's phase slope was 1.133, 1.019 and 1.116 times K_F·T_REF/f0, against a null floor of 0.050, 0.036 and
0.069 ps, and the DCO drifted by −4.11, −2.19 and −4.77 fine LSB over the pair's first DIV period. The check
pair drew 23.3, 20.0 and 26.6 mW. The I/Q error comes mostly from the clock buffers' delay mismatch (0.66 ps
sigma at tt in the `clkbuf` block bench). The worst sample is the same seed at every corner, and its tanks alone
are 2.5 to 2.6° from quadrature. The buffers before this one gave 9.4 to 10.7° (see `doc/failures.md`).

`signoff/pending`, which CI prints, lists every row and item that is still open with its reason.

The run took 3109 s of wall time on an 8-core machine that was also running other simulations: 2239 s for the
rows and 829 s for the planted faults. Under that load each bench reported its own CPU time. The dco bench took
11.7 to 12.6 CPU-minutes a corner, the loop bench 18.9 to 20.5, and the iq bench 0.64 to 0.79 a sample in
ngspice (20 samples a corner). The model and logic benches print no CPU time. In single runs at tt outside
CI, on a lighter load, the model bench took 3.6 to 4.4 CPU-minutes and the logic bench, which runs at no
corner, 3.3 to 3.7. The dco bench took 7.0 to 8.6 CPU-minutes a corner and the iq bench 0.53 to 0.65 a sample
in such runs. Each planted fault reruns its row's bench at every corner of the row.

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
Yosys, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are NumPy, SciPy, pytest, Matplotlib and
cocotb, which runs the logic in Icarus around the phase-domain model.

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
| `signoff/` | the configuration, the locked limits, the planted faults and the pending list |
| `tests/` | pytest files, Icarus testbenches in `rtl/`, cocotb cases in `cocotb/`, and test inputs in `cases/` |
| `doc/` | design notes, the phase-noise estimate with its generator, the review table and the failure log |
