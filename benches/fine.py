#!/usr/bin/env python3
"""Fine bank of the DCO on its own bias and loads: steps in two bands, or the settled span over a coarse step."""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import dco
from aitq import sim

TARGET_HZ = 4.0e9
TOP_BAND = 31
SEARCH_START = 16
FINE_MID = 256
TAIL_CODE = dco.TRIM_START_CODE

# Readings, as rising crossings counted from the start. In a tt run of the top band the steps 0->1
# and 510->511 over four periods stayed within 5 kHz of their late values from rise 7 on. The pair
# 255 and 256 differs on every line and settles later: over four periods it read 407, 198, 137 and
# 137 kHz from rises 7, 11, 20 and 26, and over eight periods 132 kHz from rise 20 and 127 from 26.
FIRST_RISES = {0: 7, 1: 7, 255: 20, 256: 20, 510: 7, 511: 7}
PERIODS = 3
SEARCH_FIRST_RISE = 7
SEARCH_PERIODS = 2
STEP_MARGIN = 1.02

# A band's fine 0 runs under its mid code by half its span, about 1 % (2 % with the varactor at twice
# its width), so a band run stops 3 % past its last counted rise at the mid code's rate.
BAND_SLOW = 0.97

# A band can run this much under its upper guess at any corner and still reach its last counted rise.
SEARCH_SLOW = 1.15

# Settled span
# With --span the bench reads only bands 23 and 24 at both fine ends, in runs long enough for the swing
# to settle. The step from coarse 23 to 24 left the fine bank the least span in the dco bench at
# ss_cold, and the tail code is the one that bench trims to there. Read from rise 40, the span over the
# step came within 0.2 % of its value at 22 ns, while from rise 11, as the dco bench reads it, it was
# 1.9 % high. These four runs cost as much as the rest of the bench, so they have a bench entry and a
# corner of their own.
SPAN_BANDS = (23, 24)
SPAN_TAIL_CODE = 6
SPAN_FIRST_RISE = 40
SPAN_PERIODS = 8

# Loads
# Every run leaves out the samplers and comparators, as the dco bench's tank runs do, which took a
# quarter off the bench's CPU time. Read with one trig and targ measure over each span, the top band's
# steps at tt moved by 0.63 kHz at most (scratch runs on this branch). The bench's own readings move in
# steps of about 6 kHz there, because a meas result keeps seven digits of its crossing time.


def band_runs(corner, band, mid_hertz):
    """One run a fine code in one band, all alike up to the code.

    Run lengths and the time step follow the band's measured mid code. The step is set for 2 % above
    it, so fine 511 still gets 50 steps a cycle.
    """
    body = dco.opening(corner, dco.TANK_SAVES, **dco.TANK_ONLY)
    span = 0.0
    for code in dco.FINE_STEPS:
        stop = math.ceil((FIRST_RISES[code] + PERIODS) / (BAND_SLOW * mid_hertz) * 1e11) / 100
        body += dco.setting(corner, TAIL_CODE, band, code)
        body.append(f"tran {dco.step_ps(STEP_MARGIN * mid_hertz):.4g}p {stop}n")
        body.append("let vi = v(i_p) - v(i_n)")
        body += dco.rise_measures(f"f{code}", FIRST_RISES[code], PERIODS)
        body.append("destroy all")
        span += stop
    body.append(".endc")
    return corner.deck(f"fine steps in band {band}", "\n".join(body), stdcells=True), span


def mid_run(corner, band, tail=TAIL_CODE):
    """A short run at the mid fine code, enough to place a band against 4.000 GHz."""
    stop = dco.stop_ns(SEARCH_FIRST_RISE + SEARCH_PERIODS, dco.guess_hertz(band) / SEARCH_SLOW)
    body = dco.opening(corner, dco.TANK_SAVES, **dco.TANK_ONLY)
    body += dco.setting(corner, tail, band, FINE_MID)
    body.append(f"tran {dco.step_ps(dco.guess_hertz(band)):.4g}p {stop}n")
    body.append("let vi = v(i_p) - v(i_n)")
    body += dco.rise_measures("mid", SEARCH_FIRST_RISE, SEARCH_PERIODS)
    body.append(".endc")
    return corner.deck(f"band {band} at the mid fine code", "\n".join(body), stdcells=True), stop


def span_runs(corner, band, mid_hertz):
    """Both ends of one band at the span tail code, read early and once the swing has settled."""
    body = dco.opening(corner, dco.TANK_SAVES, **dco.TANK_ONLY)
    stop = math.ceil((SPAN_FIRST_RISE + SPAN_PERIODS) / (BAND_SLOW * mid_hertz) * 1e11) / 100
    for code in (0, dco.FINE_TOP):
        body += dco.setting(corner, SPAN_TAIL_CODE, band, code)
        body.append(f"tran {dco.step_ps(STEP_MARGIN * mid_hertz):.4g}p {stop}n")
        body.append("let vi = v(i_p) - v(i_n)")
        body += dco.rise_measures(f"early{code}", dco.COARSE_FIRST_RISE, dco.COARSE_PERIODS)
        body += dco.rise_measures(f"settled{code}", SPAN_FIRST_RISE, SPAN_PERIODS)
        body.append("destroy all")
    body.append(".endc")
    return corner.deck(f"fine span of band {band}", "\n".join(body), stdcells=True), 2 * stop


def span_over_step(ends):
    """The lesser span of two adjacent bands over the coarse step between them.

    ends maps each band to its (fine 0, fine 511) frequencies. The step is the larger of the two
    ends' steps, as in the dco bench.
    """
    lower, upper = sorted(ends)
    if upper != lower + 1:
        raise sim.SimError(f"bands {lower} and {upper} are not adjacent")
    step = max(ends[upper][0] - ends[lower][0], ends[upper][1] - ends[lower][1])
    if not step > 0:
        raise sim.SimError(f"coarse {lower} to {upper} steps by {step / 1e6:.3f} MHz")
    return min(high - low for low, high in ends.values()) / step, step


def nearest_band(readings, target=TARGET_HZ):
    """The coarse code whose mid fine code is nearest the target, from 1/f^2 taken as linear in the code.

    readings maps coarse codes to their mid-code frequencies; the two codes nearest the target in
    frequency set the line.
    """
    if len(readings) < 2:
        raise sim.SimError("a band estimate needs readings of two coarse codes")
    ranked = sorted(readings, key=lambda code: abs(readings[code] - target))[:2]
    first, second = sorted(ranked)
    slope = (readings[second] ** -2 - readings[first] ** -2) / (second - first)
    if not slope < 0:
        raise sim.SimError(f"coarse {first} and {second} read {readings[first] / 1e9:.4f} and "
                           f"{readings[second] / 1e9:.4f} GHz, not rising with the code")
    code = first + (target ** -2 - readings[first] ** -2) / slope
    return min(max(round(code), 0), TOP_BAND)


def estimate_hertz(readings, band):
    """A band's mid-code frequency on the line through the two readings nearest it in code."""
    if band in readings:
        return readings[band]
    first, second = sorted(sorted(readings, key=lambda code: abs(code - band))[:2])
    inverse = readings[first] ** -2 + (band - first) * (readings[second] ** -2 - readings[first] ** -2) / (second - first)
    return inverse ** -0.5


def steps(values):
    """The three single-code steps and the mean LSB over the bank, in Hz."""
    hertz = {code: values[f"f{code}_hz"] for code in dco.FINE_STEPS}
    found = {f"{a}->{b}": hertz[b] - hertz[a] for a, b in zip(dco.FINE_STEPS[::2], dco.FINE_STEPS[1::2])}
    found["mean"] = (hertz[dco.FINE_TOP] - hertz[0]) / dco.FINE_TOP
    return found, hertz


def span_figures(corner, run):
    """The settled span over the step between SPAN_BANDS, with its early reading in the log."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {band: pool.submit(run, f"mid{band}", mid_run(corner, band, SPAN_TAIL_CODE))
                for band in SPAN_BANDS}
        readings = {band: job.result()["mid_hz"] for band, job in jobs.items()}
        jobs = {band: pool.submit(run, f"span{band}", span_runs(corner, band, readings[band])) for band in SPAN_BANDS}
        values = {band: job.result() for band, job in jobs.items()}

    found = {}
    for tag in ("settled", "early"):
        ends = {band: (values[band][f"{tag}0_hz"], values[band][f"{tag}{dco.FINE_TOP}_hz"]) for band in SPAN_BANDS}
        found[tag] = (ends, *span_over_step(ends))
    print(f"settled_span_steps = {found['settled'][1]:.6g}")

    log = sys.stderr
    rises = {"settled": f"rises {SPAN_FIRST_RISE} to {SPAN_FIRST_RISE + SPAN_PERIODS}",
             "early": f"rises {dco.COARSE_FIRST_RISE} to {dco.COARSE_FIRST_RISE + dco.COARSE_PERIODS}"}
    for tag, (ends, ratio, step) in found.items():
        print(f"{tag}, {rises[tag]}: " + ", ".join(
            f"band {band} {low / 1e9:.5f} to {high / 1e9:.5f} GHz ({(high - low) / 1e6:.2f} MHz)"
            for band, (low, high) in ends.items())
              + f", step {step / 1e6:.2f} MHz, span {ratio:.4f} steps", file=log)
    print(f"tail code {SPAN_TAIL_CODE}, mid codes " + ", ".join(
        f"coarse {band} {hertz / 1e9:.4f} GHz" for band, hertz in readings.items()), file=log)


def step_figures(corner, run):
    """Fine steps in the top band and the band for 4.000 GHz."""
    # bands by their mid codes, the band for 4.000 GHz from the top band and mid band
    readings = {}
    for code in (TOP_BAND, SEARCH_START):
        readings[code] = run(f"mid{code}", mid_run(corner, code))["mid_hz"]
    if readings[TOP_BAND] < TARGET_HZ:
        raise sim.SimError(f"the top band's mid code runs at {readings[TOP_BAND] / 1e9:.4f} GHz, under 4.000 GHz")
    band = nearest_band(readings)
    estimate = estimate_hertz(readings, band)

    # fine steps in both bands, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        top_job = pool.submit(run, "top", band_runs(corner, TOP_BAND, readings[TOP_BAND]))
        target_job = pool.submit(run, f"band{band}", band_runs(corner, band, estimate))
        top_steps, top_hertz = steps(top_job.result())
        target_steps, target_hertz = steps(target_job.result())

    # A band whose fine range misses 4.000 GHz gives way to its neighbour, once.
    if not target_hertz[0] <= TARGET_HZ <= target_hertz[dco.FINE_TOP]:
        band += 1 if target_hertz[dco.FINE_TOP] < TARGET_HZ else -1
        target_steps, target_hertz = steps(run(f"band{band}", band_runs(corner, band, estimate_hertz(readings, band))))
    if not target_hertz[0] <= TARGET_HZ <= target_hertz[dco.FINE_TOP]:
        raise sim.SimError(f"band {band} spans {target_hertz[0] / 1e9:.4f} to "
                           f"{target_hertz[dco.FINE_TOP] / 1e9:.4f} GHz, not 4.000 GHz")

    # figures
    every = list(top_steps.values()) + list(target_steps.values())
    print(f"fine_step_max_khz = {max(every) / 1e3:.6g}")
    print(f"fine_step_min_khz = {min(every) / 1e3:.6g}")
    print(f"top_lsb_khz = {top_steps['mean'] / 1e3:.6g}")
    print(f"f_4g_coarse = {band}")
    print(f"kf_4g_khz = {target_steps['mean'] / 1e3:.6g}")

    # log
    log = sys.stderr
    for name, band_steps, hertz in (("top band", top_steps, top_hertz), (f"band {band}", target_steps, target_hertz)):
        print(f"{name}: {hertz[0] / 1e9:.5f} to {hertz[dco.FINE_TOP] / 1e9:.5f} GHz, "
              + ", ".join(f"{key} {value / 1e3:.1f} kHz" for key, value in band_steps.items()), file=log)
    print("mid codes: " + ", ".join(f"coarse {code} {hertz / 1e9:.4f} GHz" for code, hertz in sorted(readings.items()))
          + f", tail code {TAIL_CODE}", file=log)
    cycle_steps = [1e12 / (dco.step_ps(STEP_MARGIN * estimate_hertz(readings, code)) * hertz[end])
                   for code, hertz in ((TOP_BAND, top_hertz), (band, target_hertz)) for end in (0, dco.FINE_TOP)]
    print(f"band runs at {min(cycle_steps):.1f} to {max(cycle_steps):.1f} steps a cycle", file=log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--span", action="store_true", help="read the settled span of bands 23 and 24 alone")
    options = parser.parse_args(argv)
    corner = sim.Corner()
    # same equations with no mismatch, and fewer devices in every run
    corner.fold_parallel()
    clock = time.monotonic()
    simulated = 0.0

    def run(name, deck_and_span):
        nonlocal simulated
        deck, span = deck_and_span
        simulated += span
        return sim.measures(corner.run(name, deck))

    if options.span:
        span_figures(corner, run)
    else:
        step_figures(corner, run)
    print(f"cpu_min = {dco.cpu_seconds() / 60:.2f}")
    print(f"simulated {simulated:.1f} ns in {time.monotonic() - clock:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, KeyError, ZeroDivisionError, ValueError) as error:
        print(f"fine bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
