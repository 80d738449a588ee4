"""The gain calibration at its reset lag, one REF cycle shorter and one longer, on the typed tt model."""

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
LAG = REGISTERS["cal_lag"]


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
    return {lag: tracking(lag) for lag in (LAG - 1, LAG, LAG + 1)}


def test_lag_one_short_widens_the_loop(lags):
    # A sample at lag 3 has seen each dither sign act for less than a REF cycle, so the count reads low and
    # beta runs high: 3.57 against 2.65 MHz at lag 4, beta 0.295 against 0.228 LSB, when this test was
    # last run.
    assert lags[LAG - 1][0] / lags[LAG][0] > 1.1


def test_lag_one_long_stays_inside_the_clamp(lags):
    _, beta = lags[LAG + 1]
    low, high = REGISTERS["beta_min"] / 2 ** 14, REGISTERS["beta_max"] / 2 ** 14
    assert low * 1.2 < beta.min() and beta.max() < high / 1.2


# A listed miss (pending cal_lag_long). At lag 5, the reset lag plus one, the loop's own correction of each
# dither sign has begun to reach the sample, so the count gains little, and beta wanders as in cal_wander:
# its last quarter read 0.265 LSB against 0.228 over the window when this test was last run.
@pytest.mark.xfail(reason="listed miss cal_lag_long: beta still moves by more than a tenth in the last "
                          "quarter of the window at lag 5", strict=False)
def test_lag_one_long_settles(lags):
    _, beta = lags[LAG + 1]
    quarter = len(beta) // 4
    assert np.mean(beta[-quarter:]) == pytest.approx(np.mean(beta), rel=0.1)


def test_lag_one_long_narrows_the_loop(lags):
    # 2.52 against 2.65 MHz at lag 4 when this test was last run
    ratio = lags[LAG + 1][0] / lags[LAG][0]
    assert 0.7 < ratio < 0.97
