"""The model's register cycles against the RTL's and the bit-true filter's."""

import importlib.util
import math
from pathlib import Path

from aitq import model
from aitq.logic_model import LoopFilter

ROOT = Path(__file__).resolve().parent.parent
FLIP = 200


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def filter_codes(flip_at, cycles=FLIP + 16):
    filt = LoopFilter(fine=256, gear=1, calibrate=False, gear_dwell=0xFFFF)
    return [filt.step(bool(k % 2) ^ (flip_at is not None and k >= flip_at)) for k in range(cycles)]


def test_bit_true_filter_spends_the_register_cycles():
    held, flipped = filter_codes(None), filter_codes(FLIP)
    split = next(k for k in range(len(held)) if held[k] != flipped[k])
    assert split - FLIP == model.REGISTER_CYCLES


def test_rtl_spends_the_register_cycles(tmp_path):
    assert model_bench().register_cycles(tmp_path) == model.REGISTER_CYCLES


def test_typed_latency_counts_the_register_cycles():
    for corner in ("tt", "ss", "ff"):
        params = model.parameters(corner)
        assert params.register_cycles == model.REGISTER_CYCLES
        cycles = params.latency_s * model.F_REF
        assert model.DETECTOR_LAG + model.REGISTER_CYCLES < cycles < model.DETECTOR_LAG + model.REGISTER_CYCLES + 0.5


def test_calibration_lag_is_the_latency_rounded_up_plus_one():
    # the first lag whose sample has seen each dither sign act for a whole REF cycle
    for corner in ("tt", "ss", "ff"):
        assert LoopFilter().lag == math.ceil(model.parameters(corner).latency_s * model.F_REF) + 1
