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
`.ci/run` (`signoff run signoff/aitq.toml`) in a clean clone, and says whether it comes from transistors (the
schematic with estimated wire loads), from the phase-domain model fitted to transistor block runs at the same
corner, or from a behavioural run fitted at the corner. A dash marks a corner at which the row is not judged.
Figures that miss their limit are in bold.

| row (limit) | tt | ss | ff | sf | fs | bench and source |
|---|---|---|---|---|---|---|
| band_low (≤ 3.9 GHz) | 3.596 | 3.462 | 3.736 | – | – | dco, transistors |
| band_high (≥ 4.1 GHz) | 4.348 | 4.218 | 4.483 | – | – | dco, transistors |
| band_overlap (≥ 1 MHz) | 17.9 | 15.8 | 26.3 | – | – | dco, transistors |
| fine_step (≤ 250 kHz) | 124 | 115 | 151 | – | – | dco, transistors |
| fine_span (≥ 1.5) | 1.84 | 1.61 | 2.29 | – | – | dco, transistors |
| oxide_stress (≤ 1.65 V) | 1.20 | 1.14 | 1.26 | – | – | dco, transistors, one tail code above the trimmed code |
| iq_phase (≤ 3°) | **10.35** | **10.67** | **9.41** | **10.43** | **10.08** | iq, transistors, worst of 20 mismatch samples |
| iq_phase_stretch (≤ 1.5°) | **10.35** | **10.67** | **9.41** | **10.43** | **10.08** | the same iq runs |
| dither (≤ 5 ps) | 1.62 | 1.95 | 1.48 | – | – | model |
| rj (≤ 1.5 ps) | 0.240 | 0.291 | 0.191 | – | – | model estimate |
| rj_stretch (≤ 1.2 ps) | 0.240 | 0.291 | 0.191 | – | – | the same model runs |
| cold_lock (≤ 20 µs) | 12.26 | 12.26 | 11.49 | – | – | model, RTL in Icarus around the model, worst of four start phases |
| tracking_bw (1 to 4 MHz) | 2.32 | 1.57 | 3.73 | – | – | model |
| peaking (≤ 1 dB) | 0.30 | 0.44 | 0.26 | – | – | model |
| tracking_bw_refjitter (1 to 4 MHz) | 1.46 | 1.17 | 2.25 | – | – | model with 0.5 ps rms of white REF jitter, β read after 0.4 ms |
| peaking_refjitter (≤ 1 dB) | 0.41 | 0.50 | 0.42 | – | – | the same model runs |
| loop_lock (1) | 1 | 1 | 1 | – | – | loop, behavioural settling run of 640 cycles and the transistor check pair |
| loop_lock_tt (1) | 1 | – | – | – | – | the same tt run |
| model_match (≤ 20 %) | 8.2 | 4.8 | 7.5 | – | – | loop, model against the transistor check pair |
| power (≤ 90 mW) | 21.3 | – | – | – | – | loop, transistor check pair with lane loads |
| logic_bench (0) | 0 | – | – | – | – | logic, RTL in Icarus around the model (610 cases) |
| logic_reset (0) | 0 | – | – | – | – | logic, RTL and Yosys netlist in Icarus |
| flow_route (0) | not run | – | – | – | – | the OpenROAD flow is not built |
| flow_setup (≥ 0 ns) | not run | – | – | – | – | the OpenROAD flow is not built |
| flow_hold (≥ 0 ns) | not run | – | – | – | – | the OpenROAD flow is not built |

In the loop bench the behavioural settling run locked at 3.06 µs at every corner. The check pair's phase slope
was 1.120, 1.066 and 1.094 times K_F·T_REF/f0 at tt, ss and ff, against a null floor of 0.075, 0.044 and
0.041 ps, and the DCO drifted by −2.81, −0.82 and −3.27 fine LSB over the pair's first DIV period. The I/Q
error is the clock buffers' delay mismatch, since the tanks alone stay within 2.9° of quadrature. With the
first buffer the worst samples were 10.43° at tt, 8.55° at ff, 10.88° at sf and 9.80° at fs, and at ss the
buffers lost edges in every sample (`signoff sim` runs of the iq bench).

`signoff/pending`, which CI prints, lists every row and item that is still open with its reason.

In that run, on a fully loaded 8-core machine, the loop bench took 19.0 to 24.9 CPU-minutes a corner, the
model bench about 5, and the iq bench 0.87 a sample on average (20 samples a corner). The dco bench took 10 to
12 CPU-minutes a corner in working runs, and the logic bench, which runs at no corner, about 3 in all. The
rows' part of the run took 41 minutes of wall time.

## Set-up and use

Two commands do all the set-up on a fresh machine. Each installs the Python packages it needs
(`requirements.txt`) and builds the logic for ngspice's `d_cosim` from source.

| command | what it does |
|---|---|
| `make loop` | the main job: the loop bench at tt, printing its figures and the rows it meets |
| `make model` | the model bench at tt, printing its block figures and the model's rows |
| `make test` | the project's tests (pytest, the Icarus benches of the logic), then `signoff run` on each configuration in `signoff/`, then the open items |

The project needs the `signoff` command, which is installed on the machine and is not part of this
repository. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list. The tools it uses are ngspice 45 with `d_cosim` and Icarus (`ivlng`), Icarus Verilog 13,
Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are NumPy, SciPy, pytest, Matplotlib and
cocotb, which runs the logic in Icarus around the phase-domain model.

While working on one bench, run it alone at one corner:

```
make rtl
signoff sim signoff/aitq.toml loop --corner tt
```

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf cell a file, `qdco.spice` and `pll.spice` (the parents, with estimated wire loads), and `behavioural/` (the fitted oscillator for the loop's settling run) |
| `rtl/` | the loop logic and its description |
| `benches/` | command benches (`dco.py`, `loop.py`, `model.py` with its cocotb cold starts in `model_cold.py`, `iq.py`, `logic.py`, `logic_reset.py`), block decks in `blocks/`, and the `d_cosim` wrapper in `cosim/` |
| `aitq/` | ngspice runner (`sim.py`), waveform measurements (`measure.py`), the detector bench (`detector.py`), the phase-domain model (`model.py`, `logic_model.py`, `noise.py`, `fit.py`) and the closed logic runs (`closed.py`) |
| `signoff/` | the configuration, the locked limits, the planted faults and the pending list |
| `tests/` | pytest files, Icarus testbenches in `rtl/`, cocotb cases in `cocotb/`, and test inputs in `cases/` |
| `doc/` | design notes, the phase-noise estimate with its generator, the review table and the failure log |
