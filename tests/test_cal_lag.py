"""The gain calibration with its lag one REF cycle long, on the typed tt model."""

import dataclasses

import numpy as np
import pytest

from aitq import fit, model
from aitq.logic_model import REGISTERS

SETTLE = 50_000
WINDOW = 65_536
TONES_HZ = [0.2e6, 0.4e6, 0.7e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.2e6, 4.5e6, 6.5e6]
TONE_PS = 0.05
REF_JITTER_PS = 0.3


def tracking(lag):
    params = dataclasses.replace(model.parameters("tt"), ref_jitter_s=REF_JITTER_PS * 1e-12)
    tones = fit.tones(TONES_HZ, WINDOW)
    amplitudes = TONE_PS * 1e-12 * np.maximum(1.0, 1e6 / tones)
    modulation = fit.tone_modulation(tones, amplitudes, SETTLE + WINDOW)
    trace = model.run_tracking(params, SETTLE + WINDOW, seed=5, lag=lag, ref_phase_s=modulation)
    gains = fit.transfer(modulation[SETTLE:], trace.div_phase_s[SETTLE:], tones)
    bandwidth, _ = fit.bandwidth_and_peaking(tones, gains)
    return bandwidth, trace.beta_lsb[SETTLE:]


@pytest.fixture(scope="module")
def lags():
    return {lag: tracking(lag) for lag in (3, 4)}


def test_lag_one_long_settles_inside_the_clamp(lags):
    _, beta = lags[4]
    low, high = REGISTERS["beta_min"] / 2 ** 14, REGISTERS["beta_max"] / 2 ** 14
    assert low * 1.2 < beta.min() and beta.max() < high / 1.2
    quarter = len(beta) // 4
    assert np.mean(beta[-quarter:]) == pytest.approx(np.mean(beta), rel=0.1)


def test_lag_one_long_narrows_the_loop(lags):
    # 4.37 and 3.49 MHz, beta 0.376 and 0.303 LSB, when this test was written
    ratio = lags[4][0] / lags[3][0]
    assert 0.7 < ratio < 0.97
