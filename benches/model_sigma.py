#!/usr/bin/env python3
"""Tracking rows of the model with sigma_e forced, from the model bench's fitted parameters."""

import argparse
import dataclasses
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from aitq import fit, model
from benches.model import (CLAMP_SETTLE_CYCLES, SETTLE_CYCLES, TONE_FLAT_HZ, TONE_PS, TONES_HZ, TRANSFER_CYCLES,
                           WINDOW_CYCLES)

SIGMA_TARGETS_PS = (0.25, 0.7)
# the reset value of BETA_TRACK, for the rows with the calibration off
BETA_TRACK_RESET = 4096
RUN_FOLDER = "build/signoff/aitq.sim.model/spec/model/{corner}/cold/params.json"

# The quiet run that reads sigma_e is shorter than the bench's, since only its rms is wanted here.
QUIET_SETTLE_CYCLES = 16_384
QUIET_WINDOW_CYCLES = WINDOW_CYCLES
TOLERANCE = 0.02
ITERATIONS = 6


def scaled(params, factor):
    return dataclasses.replace(params, walk_s=params.walk_s * factor, flicker_s=params.flicker_s * factor,
                               detector_noise_s=params.detector_noise_s * factor)


def sigma_e(params, seed):
    """The detector's rms time error in tracking gear: the loop's own error and the detector's noise."""
    trace = model.run_tracking(params, QUIET_SETTLE_CYCLES + QUIET_WINDOW_CYCLES, seed)
    loop = float(np.std(trace.error_s[QUIET_SETTLE_CYCLES:]))
    return math.hypot(loop, params.detector_noise_s)


def force_sigma(params, target_s, seed):
    """Scale the DCO's walk and flicker and the detector's noise together until sigma_e meets target_s.

    The bang-bang dither does not scale with them, so we iterate on the measured figure instead of
    scaling once.
    """
    factor = 1.0
    measured = sigma_e(params, seed)
    for _ in range(ITERATIONS):
        if abs(measured / target_s - 1) <= TOLERANCE:
            return scaled(params, factor), factor, measured
        factor *= target_s / measured
        measured = sigma_e(scaled(params, factor), seed)
    if abs(measured / target_s - 1) > TOLERANCE:
        raise fit.FitError(f"sigma_e stays at {measured * 1e12:.3f} ps against {target_s * 1e12:.2f} ps")
    return scaled(params, factor), factor, measured


def tracking_row(params, seed, beta_lsb=None):
    """Bandwidth, peaking and mean beta of the tracking gear as the model bench reads them, with the
    calibration on, or off with beta held at beta_lsb."""
    tones = fit.tones(TONES_HZ, TRANSFER_CYCLES)
    amplitudes = TONE_PS * 1e-12 * np.maximum(1.0, TONE_FLAT_HZ / tones)
    settle = SETTLE_CYCLES if beta_lsb is None else CLAMP_SETTLE_CYCLES
    cycles = settle + TRANSFER_CYCLES
    modulation = fit.tone_modulation(tones, amplitudes, cycles)
    options = {} if beta_lsb is None else {"beta_lsb": beta_lsb, "calibrate": False}
    trace = model.run_tracking(params, cycles, seed + 1, ref_phase_s=modulation, **options)
    gains = fit.transfer(modulation[settle:], trace.div_phase_s[settle:], tones)
    bandwidth, peaking = fit.bandwidth_and_peaking(tones, gains)
    return bandwidth, peaking, float(np.mean(trace.beta_lsb[settle:]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner of a model bench run (tt, ss, ff)")
    parser.add_argument("--params", action="append", help="a params.json of the model bench, instead of --corner")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    files = {}
    for path in arguments.params or []:
        files[path] = Path(path)
    for corner in arguments.corner or ([] if arguments.params else ["tt", "ss", "ff"]):
        files[corner] = Path(RUN_FOLDER.format(corner=corner))
    missing = [str(path) for path in files.values() if not path.exists()]
    if missing:
        print(f"model_sigma: no model bench run at {', '.join(missing)}; run the model bench first",
              file=sys.stderr)
        return 1

    held = BETA_TRACK_RESET / 2 ** 14
    print(f"| corner | sigma_e forced (ps) | sigma_e read (ps) | noise scale | beta (LSB) | bandwidth (MHz) | "
          f"peaking (dB) | bandwidth at beta {held:g} held (MHz) | peaking at beta {held:g} held (dB) |")
    print("|---|---|---|---|---|---|---|---|---|")
    started = time.process_time()
    for name, path in files.items():
        params = model.Params(**json.loads(path.read_text()))
        for target_ps in SIGMA_TARGETS_PS:
            forced, factor, measured = force_sigma(params, target_ps * 1e-12, arguments.seed)
            bandwidth, peaking, beta = tracking_row(forced, arguments.seed)
            # Held at its reset value, beta can put the -3 dB point above the highest tone.
            try:
                fixed_bandwidth, fixed_peaking, _ = tracking_row(forced, arguments.seed, held)
                fixed = f"{fixed_bandwidth / 1e6:.2f} | {fixed_peaking:.2f}"
            except fit.FitError:
                fixed = f"above {max(TONES_HZ) / 1e6:g} | not read"
            print(f"| {params.corner} | {target_ps:.2f} | {measured * 1e12:.3f} | {factor:.3f} | {beta:.3f} | "
                  f"{bandwidth / 1e6:.2f} | {peaking:.2f} | {fixed} |", flush=True)
    print(f"cpu_min = {(time.process_time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
