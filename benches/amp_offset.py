#!/usr/bin/env python3
"""Amplitude comparator offset on one sample's mismatch, with the detector and reference it works against."""

import resource
import sys

import numpy as np

from aitq import sim

F_TANK = 4.0e9

# Four references, each with an I and a Q chain as in the DCO. The tank swing is near the nominal trip
# at tt, where vpk - vref is close to zero.
REFERENCES = 4
CHAINS = ("i", "q")
TANK_COMMON_V = 0.5
TANK_PEAK_V = 0.33
PEAK_STEP_V = 0.02

# coarse and fine DC sweeps of the comparator input (V)
COARSE_SPAN_V = 0.3
COARSE_STEP_V = 1e-3
FINE_SPAN_V = 3e-3
FINE_STEP_V = 2e-5

STEPS_PER_CYCLE = 16
SETTLE_NS = 80.0
AVERAGE_NS = 2.0


def chains():
    return [(reference, chain) for reference in range(REFERENCES) for chain in CHAINS]


def testbench():
    """Each detector output reaches its comparator through a 0 V source, which the DC sweeps move."""
    lines = ["vdd vdd 0 {vdd}",
             "ven en_in 0 dc 0",
             "xinv_en en en_in vdd 0 sg13g2_inv_1"]

    # tank drive, shared by every detector
    for chain, phase in (("i", 0), ("q", -90)):
        lines += [f"vt_{chain}p t_{chain}p 0 sin({TANK_COMMON_V} {TANK_PEAK_V} {F_TANK:g} 0 0 {phase})",
                  f"vt_{chain}n t_{chain}n 0 sin({TANK_COMMON_V} {TANK_PEAK_V} {F_TANK:g} 0 0 {phase + 180})"]

    for reference in range(REFERENCES):
        r = reference
        outputs = " ".join(f"{name}{r}" for name in ("dac", "div", "dq", "b0_", "b1_", "b2_", "b3_"))
        lines.append(f"xbias{r} vdd 0 en {outputs} ib_i{r} ib_q{r} vref{r} cgm_bias")
        lines.append(f"xw_vref{r} vref{r} 0 cparasitic c=20f")
        lines += [f"xsink_{name}{r} {name}{r} {name}{r} 0 0 sg13_lv_nmos w=2u l=1u"
                  for name in ("dac", "div", "dq", "b0_", "b1_", "b2_", "b3_")]
        for chain in CHAINS:
            tag = f"{chain}{r}"
            lines += [f"xpk_{tag} t_{chain}p t_{chain}n vpk_{tag} vdd 0 peak_det",
                      f"vos_{tag} cin_{tag} vpk_{tag} dc 0",
                      f"xcmp_{tag} cin_{tag} vref{r} ahi_{tag} ib_{tag} vdd 0 amp_cmp",
                      f"xload_{tag} ahi_buf_{tag} ahi_{tag} vdd 0 sg13g2_buf_1"]
    lines.append(".options method=trap")
    return "\n".join(lines)


def control(vdd):
    half = vdd / 2
    period = 1 / F_TANK
    step = period / STEPS_PER_CYCLE
    stop = SETTLE_NS * 1e-9
    window = f"from={stop - AVERAGE_NS * 1e-9:.6g} to={stop:.6g}"
    body = [".control", "set numdgt = 10"]

    # detector against reference at two tank swings
    saves = [f"v(vpk_{c}{r}) v(cin_{c}{r}) v(ahi_{c}{r}) v(vref{r})" for r, c in chains()]
    body.append("save " + " ".join(saves))
    for index, peak in enumerate((TANK_PEAK_V, TANK_PEAK_V + PEAK_STEP_V)):
        if index:
            for chain, phase in (("i", 0), ("q", -90)):
                for side, shift in (("p", 0), ("n", 180)):
                    body.append(f"alter @vt_{chain}{side}[sin] = [ {TANK_COMMON_V} {peak} {F_TANK:g} 0 0 "
                                f"{phase + shift} ]")
        body.append(f"tran {step:.6g} {stop:.6g}")
        for r, c in chains():
            body += [f"let dv = v(vpk_{c}{r}) - v(vref{r})",
                     f"meas tran det{index}_{c}{r} avg dv {window}"]
        body.append("destroy all")

    # comparator input offset, cin - vref where ahi crosses half supply
    for r, c in chains():
        tag = f"{c}{r}"
        body += [f"dc vos_{tag} {-COARSE_SPAN_V} {COARSE_SPAN_V} {COARSE_STEP_V}",
                 f"let shift = v(cin_{tag}) - v(vpk_{tag})",
                 f"meas dc coarse_{tag} find shift when v(ahi_{tag})={half} cross=1",
                 f"let lo = coarse_{tag} - {FINE_SPAN_V / 2}",
                 f"let hi = coarse_{tag} + {FINE_SPAN_V / 2}",
                 f"dc vos_{tag} $&lo $&hi {FINE_STEP_V}",
                 f"let din = v(cin_{tag}) - v(vref{r})",
                 f"meas dc cmp_{tag} find din when v(ahi_{tag})={half} cross=1",
                 "destroy all"]
    body.append(".endc")
    return "\n".join(body)


def main():
    corner = sim.Corner()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck = corner.deck(f"amp_cmp offset {corner.name} sample {corner.seed}",
                       testbench() + "\n" + control(corner.vdd), stdcells=True)
    values = sim.measures(corner.run("offset", deck))
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before

    # The chain trips where vpk - vref reaches the comparator's offset. Its error, referred to the
    # detected peak, is how far vpk must move from the test swing to get there.
    comparator, detector, slope, error = {}, {}, {}, {}
    for r, c in chains():
        tag = f"{c}{r}"
        comparator[tag] = values[f"cmp_{tag}"]
        detector[tag] = values[f"det0_{tag}"]
        slope[tag] = (values[f"det1_{tag}"] - values[f"det0_{tag}"]) / PEAK_STEP_V
        error[tag] = comparator[tag] - detector[tag]

    for tag in comparator:
        print(f"cmp_offset_{tag}_mv = {comparator[tag] * 1e3:.3f}")
    for tag in detector:
        print(f"det_offset_{tag}_mv = {detector[tag] * 1e3:.3f}")
    for tag in error:
        print(f"trip_error_{tag}_mv = {error[tag] * 1e3:.3f}")

    # Either comparator ends a trim trial, so a pair trips on the smaller of its two errors.
    pairs = [min(error[f"i{r}"], error[f"q{r}"]) for r in range(REFERENCES)]
    for r, value in enumerate(pairs):
        print(f"pair_error_{r}_mv = {value * 1e3:.3f}")
    comparators = np.array(list(comparator.values()))
    print(f"cmp_offset_mean_mv = {np.mean(comparators) * 1e3:.3f}")
    print(f"cmp_offset_sigma_mv = {np.std(comparators, ddof=1) * 1e3:.3f}")
    print(f"vpk_slope = {np.mean(list(slope.values())):.4f}")
    print(f"# corner {corner.name} sample {corner.seed}: {len(comparator)} chains, tank peak {TANK_PEAK_V} V, "
          f"{cpu_seconds:.1f} CPU seconds in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sim.SimError as error:
        print(f"amp_offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
