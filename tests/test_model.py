"""Equations of the phase-domain model."""

import math

import numpy as np
import pytest

from aitq import model


@pytest.fixture
def tt():
    return model.parameters("tt")


def test_band_edges_and_steps(tt):
    assert tt.frequency(0, 0) == pytest.approx(3.635e9, rel=1e-9)
    assert tt.frequency(31, 511) == pytest.approx(4.414e9, rel=1e-9)
    assert tt.kf_hz[31] == pytest.approx(147e3, rel=0.03)

    coarse, fine = tt.tuning(4e9)
    step = tt.band_hz[coarse + 1] - tt.band_hz[coarse]
    assert 20e6 < step < 28e6
    assert 95e3 < tt.kf_hz[coarse] < 120e3
    assert tt.frequency(coarse, round(fine)) == pytest.approx(4e9, abs=tt.kf_hz[coarse])


def test_frequency_rises_with_both_codes(tt):
    assert tt.frequency(10, 200) < tt.frequency(10, 201) < tt.frequency(11, 201)
    assert tt.frequency(10, 1) - tt.frequency(10, 0) == pytest.approx(tt.kf_hz[10])


def test_step_grows_as_f_cubed(tt):
    low = tt.band_hz[1] - tt.band_hz[0]
    high = tt.band_hz[31] - tt.band_hz[30]
    assert high / low == pytest.approx((tt.band_hz[31] / tt.band_hz[0]) ** 3, rel=0.05)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_fine_step_at_4ghz_agrees_across_the_selected_bands(corner):
    # Each band's mean step is moved from its middle to 4.000 GHz as f^3. A table keyed by band would
    # show up here as a spread.
    params = model.parameters(corner)
    selected = {model.parameters(name).tuning(4e9)[0] for name in ("tt", "ss", "ff")}
    assert len(selected) > 1
    steps = []
    for coarse in selected:
        middle = params.band_hz[coarse] + 255.5 * params.kf_hz[coarse]
        steps.append(params.kf_hz[coarse] * (4e9 / middle) ** 3)
    assert max(steps) / min(steps) < 1.10


def test_corners_are_ordered():
    ss, ff = model.parameters("ss"), model.parameters("ff")
    assert ss.frequency(16, 256) < model.parameters("tt").frequency(16, 256) < ff.frequency(16, 256)


@pytest.mark.parametrize("coarse, fine", [(32, 0), (-1, 0), (0, 512), (0, 1.5), (0, "7")])
def test_code_outside_range_fails(tt, coarse, fine):
    with pytest.raises((ValueError, TypeError)):
        tt.frequency(coarse, fine)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        model.parameters("nokit")


def test_short_table_fails(tt):
    with pytest.raises(ValueError):
        model.Params(corner="tt", band_hz=tt.band_hz[:31], kf_hz=tt.kf_hz, latency_s=8.5e-9, decision_s=0,
                     meta_s=0, detector_noise_s=0, walk_s=0, flicker_s=0)


@pytest.mark.parametrize("latency_s, cycles", [(16.3e-9, 1.5), (16.3e-9, -1), (7e-9, 1)])
def test_latency_shorter_than_its_register_cycles_fails(tt, latency_s, cycles):
    with pytest.raises(ValueError):
        model.dataclasses.replace(tt, latency_s=latency_s, register_cycles=cycles)


def test_johnson_sequence():
    bits = [model.johnson_bits(state) for state in range(16)]
    assert bits[:4] == [0x00, 0x01, 0x03, 0x07]
    assert bits[8:10] == [0xFF, 0xFE]
    assert bits[15] == 0x80
    for before, after in zip(bits, bits[1:] + bits[:1]):
        assert bin(before ^ after).count("1") == 1
        assert after == ((before << 1) & 0xFF) | (0 if before & 0x80 else 1)
    assert [model.johnson_state(value) for value in bits] == list(range(16))


def test_johnson_state_advances_sixteen_a_cycle(tt):
    coarse, fine = tt.tuning(4e9)
    plant = model.Plant(tt.noiseless(), seed=3)
    states = [model.johnson_state(plant.cycle(coarse, round(fine)).ph) for _ in range(50)]
    steps = np.diff(states) % 16
    assert set(steps) <= {0, 15, 1}


@pytest.mark.parametrize("start_ps, early", [(-5.0, 1), (5.0, 0), (-0.6, 1), (0.6, 0)])
def test_sign_of_phase_error(tt, start_ps, early):
    coarse, fine = tt.tuning(4e9)
    plant = model.Plant(tt.noiseless(), seed=1, start_error_s=start_ps * 1e-12)
    sample = plant.cycle(coarse, round(fine))
    assert sample.error_s == pytest.approx(start_ps * 1e-12, abs=1e-15)
    assert sample.early == early
    assert sample.div_phase_s == pytest.approx(start_ps * 1e-12 + tt.decision_s, abs=1e-15)


def test_fast_dco_drifts_early(tt):
    coarse = 20
    fine_fast = 511
    plant = model.Plant(tt.noiseless(), seed=1, start_error_s=0.0)
    errors = [plant.cycle(coarse, fine_fast).error_s for _ in range(3)]
    expected = -(tt.frequency(coarse, fine_fast) - 4e9) / tt.frequency(coarse, fine_fast) * 8e-9
    assert errors[1] - errors[0] == pytest.approx(expected, rel=0.01)
    assert errors[2] < errors[1] < errors[0]


def test_code_change_reaches_tank_after_its_delay(tt):
    coarse, fine = tt.tuning(4e9)
    fine = round(fine)
    lsb = tt.kf_hz[coarse]
    slope = 8e-9 / 4e9

    def step(at_s):
        plant = model.Plant(tt.noiseless(), seed=1)
        first = plant.cycle(coarse, fine).error_s
        second = plant.cycle(coarse, fine + 10, fine_at_s=at_s).error_s
        return (second - first)

    base = model.Plant(tt.noiseless(), seed=1)
    drift = -np.diff([base.cycle(coarse, fine).error_s for _ in range(2)])[0]
    assert -step(0.0) - drift == pytest.approx(10 * lsb * slope, rel=0.01)
    assert -step(4e-9) - drift == pytest.approx(5 * lsb * slope, rel=0.01)


def test_code_change_lands_a_latency_after_the_sampling_edge(tt):
    coarse, fine = tt.tuning(4e9)
    fine = round(fine)
    period = 1 / model.F_REF
    after_edge = tt.latency_s - tt.register_cycles * period
    assert period < after_edge < 2 * period

    def errors(new_fine):
        plant = model.Plant(tt.noiseless(), seed=1)
        plant.cycle(coarse, fine)
        return np.array([plant.cycle(coarse, code).error_s for code in (new_fine, fine, fine)])

    moved = errors(fine + 10) - errors(fine)
    assert moved[0] == pytest.approx(0.0, abs=1e-18)
    expected = -10 * tt.kf_hz[coarse] * (2 * period - after_edge) / 4e9
    assert moved[1] == pytest.approx(expected, rel=0.01)


def test_negative_delay_fails(tt):
    plant = model.Plant(tt, seed=1)
    plant.cycle(16, 256)
    with pytest.raises(ValueError):
        plant.cycle(16, 256, fine_at_s=-1e-9)


def test_divider_restarts_on_the_next_2ghz_edge(tt):
    coarse, fine = tt.tuning(4e9)
    plant = model.Plant(tt.noiseless(), seed=1, start_error_s=-3e-9)
    plant.cycle(coarse, round(fine))
    held = plant.cycle(coarse, round(fine), 0.5e-9, div_rst=True)
    assert held.ph == 0 and held.early == 0 and math.isnan(held.error_s)
    resumed = plant.cycle(coarse, round(fine), 0.5e-9, div_rst=False)
    late = resumed.error_s + tt.decision_s
    # released 0.5 ns after REF, then up to one 2 GHz period more
    assert 0.45e-9 < late < 1.0e-9
    assert resumed.early == 0


def test_seeded_repeatability(tt):
    def errors(seed):
        plant = model.Plant(tt, seed=seed)
        return [plant.cycle(16, 256).error_s for _ in range(200)]

    assert errors(7) == errors(7)
    assert errors(7) != errors(8)


def test_walk_grows_as_root_of_cycles(tt):
    quiet = tt.noiseless()
    params = model.dataclasses.replace(quiet, walk_s=0.1e-12)
    coarse, fine = tt.tuning(4e9)
    spreads = []
    for cycles in (100, 400):
        ends = []
        for seed in range(200):
            plant = model.Plant(params, seed=seed)
            ends.append([plant.cycle(coarse, round(fine)).error_s for _ in range(cycles)][-1])
        spreads.append(np.std(ends))
    assert spreads[0] == pytest.approx(0.1e-12 * math.sqrt(100), rel=0.2)
    assert spreads[1] / spreads[0] == pytest.approx(2.0, rel=0.25)


def test_comparators_trip_above_threshold(tt):
    plant = model.Plant(tt, seed=1)
    trips = [plant.cycle(16, 256, tail=code).ahi_i for code in range(16)]
    assert trips == sorted(trips)
    assert 0 < sum(trips) < 16
    assert tt.swing(trips.index(1)) > tt.trim_threshold_v > tt.swing(trips.index(1) - 1)


def test_flicker_sets_the_rms_of_its_increments(tt):
    params = model.dataclasses.replace(tt.noiseless(), flicker_s=0.1e-12)
    coarse, fine = tt.tuning(4e9)
    plant = model.Plant(params, seed=5)
    phases = np.array([plant.cycle(coarse, round(fine)).div_phase_s for _ in range(20000)])
    steps = np.diff(phases)
    steps -= steps.mean()
    assert np.std(steps) == pytest.approx(0.1e-12, rel=0.25)
    assert np.corrcoef(steps[:-1], steps[1:])[0, 1] > 0.5


def test_reference_modulation_moves_ref_edges(tt):
    coarse, fine = tt.tuning(4e9)
    plant = model.Plant(tt.noiseless(), seed=1)
    plant.modulate([0.0, 0.0, 10e-12, 10e-12])
    samples = [plant.cycle(coarse, round(fine)) for _ in range(5)]
    assert [sample.ref_phase_s for sample in samples] == [0.0, 0.0, 10e-12, 10e-12, 0.0]
    assert samples[2].error_s == pytest.approx(samples[1].error_s - 10e-12, abs=0.1e-12)


def test_check_pair_corrects_with_the_right_sign(tt):
    coarse, fine = tt.tuning(4e9)
    late = model.run_pair(tt, coarse, round(fine), 15e-12, 3, 10)
    early = model.run_pair(tt, coarse, round(fine), -15e-12, 3, 10)
    assert late.fine[1] - late.fine[0] == 4 and early.fine[1] - early.fine[0] == -5
    assert set(late.gear) == {3}
    assert abs(late.error_s[-1]) < 15e-12 and abs(early.error_s[-1]) < 15e-12


def test_tracking_run_is_seeded(tt):
    first = model.run_tracking(tt, 3000, seed=4)
    again = model.run_tracking(tt, 3000, seed=4)
    assert np.array_equal(first.fine, again.fine)
    assert np.all(first.gear == 7)
    assert np.nanstd(first.error_s[2000:]) < 0.5e-12
