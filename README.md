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

Nothing is drawn yet, so no figure comes from an extracted layout. Each figure below comes from one
`signoff sim signoff/aitq.toml BENCH --corner X` run of the bench named in the last column, and says whether it
comes from transistors (the schematic with estimated wire loads), from the phase-domain model fitted to
transistor block runs at the same corner, or from a behavioural run fitted at the corner. A dash marks a corner
at which the row is not judged. Figures that miss their limit are in bold.

| row (limit) | tt | ss | ff | sf | fs | run and source |
|---|---|---|---|---|---|---|
| band_low (≤ 3.9 GHz) | 3.5957 | 3.4641 | 3.7360 | – | – | `signoff sim` dco, transistors |
| band_high (≥ 4.1 GHz) | 4.3468 | 4.2183 | 4.4836 | – | – | `signoff sim` dco, transistors |
| band_overlap (≥ 1 MHz) | 18.15 | 15.99 | 26.54 | – | – | `signoff sim` dco, transistors |
| fine_step (≤ 250 kHz) | 121.8 | 113.7 | 152.6 | – | – | `signoff sim` dco, transistors |
| fine_span (≥ 1.5) | 1.836 | 1.612 | 2.359 | – | – | `signoff sim` dco, transistors |
| oxide_stress (≤ 1.65 V) | 1.204 | 1.144 | 1.265 | – | – | `signoff sim` dco, transistors, one tail code above the trim |
| iq_phase (≤ 3°) | **10.35** | **10.67** | not run | not run | not run | `signoff sim` iq, transistors, worst of 20 mismatch samples, with the present buffer |
| iq_phase_stretch (≤ 1.5°) | **10.35** | **10.67** | not run | not run | not run | the same iq runs |
| dither (≤ 5 ps) | 1.60 | 1.77 | 1.36 | – | – | `signoff sim` model, model |
| rj (≤ 1.5 ps) | 0.241 | 0.268 | 0.193 | – | – | `signoff sim` model, model estimate |
| rj_stretch (≤ 1.2 ps) | 0.241 | 0.268 | 0.193 | – | – | the same model runs |
| cold_lock (≤ 20 µs) | 12.51 | 12.26 | 11.23 | – | – | `signoff sim` model, RTL in Icarus around the model, worst of four start phases |
| tracking_bw (1 to 4 MHz) | 2.49 | 1.64 | 3.88 | – | – | `signoff sim` model, model |
| peaking (≤ 1 dB) | 0.34 | 0.40 | 0.26 | – | – | `signoff sim` model, model |
| tracking_bw_refjitter (1 to 4 MHz) | 1.37 | 1.18 | 2.35 | – | – | `signoff sim` model, model with 0.5 ps rms REF jitter |
| peaking_refjitter (≤ 1 dB) | 0.39 | 0.48 | 0.38 | – | – | `signoff sim` model, model with 0.5 ps rms REF jitter |
| loop_lock (1) | 1 | 1 | 1 | – | – | `signoff sim` loop, transistor check pair and behavioural settling run of 640 cycles |
| loop_lock_tt (1) | 1 | – | – | – | – | the same tt run |
| model_match (≤ 20 %) | 7.6 | 4.7 | 7.1 | – | – | `signoff sim` loop, model against the transistor check pair |
| power (≤ 90 mW) | 21.61 | – | – | – | – | `signoff sim` loop, transistor check pair with lane loads |
| logic_bench (0) | 0 | – | – | – | – | `signoff sim` logic, RTL in Icarus around the model (610 cases) |
| logic_reset (0) | 0 | – | – | – | – | `signoff sim` logic, RTL and Yosys netlist in Icarus |
| flow_route (0) | not run | – | – | – | – | the OpenROAD flow is not built |
| flow_setup (≥ 0 ns) | not run | – | – | – | – | the OpenROAD flow is not built |
| flow_hold (≥ 0 ns) | not run | – | – | – | – | the OpenROAD flow is not built |

The loop figures come from runs of the whole repository at tt, ss and ff, with the 640-cycle settling run.
The behavioural settling run locked at 3.06, 3.32 and 3.06 µs. The check pair's phase slope was 1.112, 1.061
and 1.089 times K_F·T_REF/f0, against a null floor of 0.049, 0.045 and 0.040 ps, and the DCO drifted by
−1.92, −0.26 and −3.53 fine LSB over the pair's first DIV period. The I/Q error is the clock buffers' delay
mismatch, since the tanks alone stay within 2.9° of quadrature (2.69° at tt). With the first buffer the
worst samples were 10.43° at tt, 8.55° at ff, 10.88° at sf and 9.80° at fs, and at ss the buffers lost edges
in every sample.

These are working runs. The figures of record are those of the CI run (`.ci/run` on a clean clone), and
`signoff/pending`, which CI prints, lists every row and item that is still open with its reason.

The benches took these CPU times a corner on a loaded machine: dco 10 to 12 minutes, loop 14.6 to 21.7
minutes, model about 4 minutes, and iq about 0.7 minutes a sample with 20 samples a corner. The logic bench,
which runs at no corner, took 3.1 minutes in all.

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
