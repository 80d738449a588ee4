"""Measurements and result handling of the logic bench."""

import math

import numpy as np
import pytest

from aitq import closed, model

F_REF = 125e6


def low_pass(bandwidth_hz, cycles=60000, seed=3, noise=0.0):
    """White REF phase through a first-order loop of known -3 dB frequency, plus output noise."""
    rng = np.random.default_rng(seed)
    ref = rng.standard_normal(cycles) * 0.5e-12
    share = 1 - math.exp(-2 * math.pi * bandwidth_hz / F_REF)
    div = np.empty(cycles)
    state = 0.0
    for index, value in enumerate(ref):
        state += share * (value - state)
        div[index] = state
    return ref, div + noise * rng.standard_normal(cycles)


@pytest.mark.parametrize("bandwidth", [1.5e6, 3e6])
def test_bandwidth_of_a_known_loop(bandwidth):
    ref, div = low_pass(bandwidth, noise=0.2e-12)
    found, peaking = closed.jitter_transfer_bandwidth(ref, div)
    assert found == pytest.approx(bandwidth, rel=0.12)
    assert peaking < 1.0


def test_bandwidth_with_arguments_swapped_is_not_the_loop():
    ref, div = low_pass(2e6, noise=0.2e-12)
    try:
        found, _ = closed.jitter_transfer_bandwidth(div, ref)
    except ValueError:
        return
    assert not 1.4e6 < found < 2.8e6


@pytest.mark.parametrize("damage", ["nan", "short", "unequal", "silent"])
def test_bandwidth_of_bad_input_fails(damage):
    ref, div = low_pass(2e6, cycles=20000)
    if damage == "nan":
        div[100] = math.nan
    elif damage == "short":
        ref, div = ref[:5000], div[:5000]
    elif damage == "unequal":
        div = div[:-1]
    elif damage == "silent":
        ref = np.zeros_like(ref)
    with pytest.raises(ValueError):
        closed.jitter_transfer_bandwidth(ref, div)


def test_linear_bandwidth_formula():
    params = model.parameters("tt")
    coarse, _ = params.tuning(4e9)
    found = closed.linear_bandwidth(params, 0.25, 0.3e-12, coarse)
    gain = math.sqrt(2 / math.pi) / 0.3e-12 * 0.25 * params.kf_hz[coarse] / 4e9 / F_REF
    assert found == pytest.approx(gain * F_REF / (2 * math.pi))
    assert closed.linear_bandwidth(params, 0.5, 0.3e-12, coarse) == pytest.approx(2 * found)
    assert 2e6 < found < 4e6


def test_code_steps_finds_the_worst_step_in_either_order():
    gear = np.full(12, 7)
    quiet = [256, 257, 256, 256, 257, 256, 257, 256, 256, 257, 256, 257]
    early_jump = list(quiet)
    early_jump[3] = 262
    late_jump = list(quiet)
    late_jump[9] = 250

    excess, at = closed.code_steps(quiet, gear, 0.25)
    assert excess < 0
    excess, at = closed.code_steps(early_jump, gear, 0.25)
    assert at == 3 and excess == pytest.approx(6 - (0.5 + 0.25 / 256 + 2))
    excess, at = closed.code_steps(late_jump, gear, 0.25)
    assert at == 9 and excess > 0


def test_code_steps_bound_follows_the_gear():
    fine = [256, 256 + 66, 256, 256 + 66, 256]
    excess, _ = closed.code_steps(fine, [0] * 5, 0.25)
    assert excess < 0
    excess, _ = closed.code_steps(fine, [7] * 5, 0.25)
    assert excess > 60


def test_code_steps_skips_loaded_cycles():
    fine = [256, 256, 100, 100, 101, 100]
    loaded = [False, False, True, False, False, False]
    assert closed.code_steps(fine, [7] * 6, 0.25)[0] > 0
    assert closed.code_steps(fine, [7] * 6, 0.25, loaded)[0] < 0
    with pytest.raises(ValueError):
        closed.code_steps([256], [7], 0.25)


def test_near_widens_flags():
    flags = np.zeros(8, dtype=bool)
    flags[4] = True
    assert list(np.flatnonzero(closed.near(flags, 2))) == [2, 3, 4, 5, 6]


def test_reachable_bands_hold_the_target():
    params = model.parameters("tt")
    bands = closed.reachable_bands(params, 4e9)
    coarse, _ = params.tuning(4e9)
    assert coarse in bands and 2 <= len(bands) <= 3
    assert closed.reachable_bands(params, 4.8e9) == []


def test_first_true():
    assert closed.first_true([0, 0, 1, 1]) == 2
    assert closed.first_true([1, 0, 0, 1], start=1) == 3
    assert closed.first_true([0, 0]) is None


def test_results_round_trip(tmp_path):
    path = tmp_path / "results.jsonl"
    closed.record(path, case="one", passed=True, detail="fine")
    closed.record(path, case="two", passed=False, detail="broke", lock_us=float("nan"))
    outcomes = closed.read_results(path)
    assert [outcome["case"] for outcome in outcomes] == ["one", "two"]
    assert outcomes[1]["passed"] is False


@pytest.mark.parametrize("text", ['{"case": "one", "passed": true', '{"case": "one", "detail": "x"}'])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.jsonl"
    path.write_text(text + "\n")
    with pytest.raises(RuntimeError):
        closed.read_results(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(RuntimeError):
        closed.read_results(tmp_path / "absent.jsonl")
    with pytest.raises(RuntimeError):
        closed.read_xunit(tmp_path / "absent.xml")


def test_xunit_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="good"/><testcase name="bad"><failure/></testcase>'
                    '<testcase name="worse"><error/></testcase></testsuite></testsuites>')
    failed, count = closed.read_xunit(path)
    assert failed == ["bad", "worse"] and count == 3


def test_rtl_list_comes_from_the_makefile(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/a.sv").write_text("module a; endmodule\n")
    (tmp_path / "Makefile").write_text("RTL := rtl/a.sv \\\n       rtl/b.sv\n")
    with pytest.raises(RuntimeError):
        closed.rtl_sources(tmp_path)
    (tmp_path / "rtl/b.sv").write_text("module b; endmodule\n")
    assert [path.name for path in closed.rtl_sources(tmp_path)] == ["a.sv", "b.sv"]
    (tmp_path / "Makefile").write_text("all:\n")
    with pytest.raises(RuntimeError):
        closed.rtl_sources(tmp_path)


def test_ctrl_word():
    assert closed.ctrl_word() == 0b01000
    assert closed.ctrl_word("hold", preset=True, calibrate=False) == 0b00101
    assert closed.ctrl_word("manual", relock=True) == 0b11010


def status_record(steps, lock_from=None, extra=()):
    """STATUS words for states held for given cycles, with lock from a cycle on."""
    words = []
    for name, cycles in list(steps) + list(extra):
        words += [closed.STATES[name]] * cycles
    words = np.array(words)
    if lock_from is not None:
        words[lock_from:] |= 1 << 4
    return words


COLD = [("IDLE", 2), ("BIAS", 126), ("TRIM", 160), ("SEQCHK", 16), ("BAND", 390), ("SYNC", 1), ("ACQ", 200),
        ("GEAR", 390), ("TRACK", 300)]


def test_start_steps_of_a_clean_start():
    status = status_record(COLD, lock_from=1485)
    ends = closed.start_steps(status, start=2)
    assert ends == {"bias": 126, "trim": 286, "seqchk": 302, "band": 692, "acq": 893, "gears": 1283,
                    "lock": 1483}


def test_start_steps_count_a_hop_in_acquisition():
    steps = COLD[:6] + [("ACQ", 80), ("HOP", 64), ("SYNC", 1), ("ACQ", 120)] + COLD[7:]
    status = status_record(steps, lock_from=1600)
    ends = closed.start_steps(status)
    assert ends["acq"] == 2 + 126 + 160 + 16 + 390 + 1 + 80 + 64 + 1 + 120
    assert closed.state_entries(status, "HOP") == 1
    assert closed.state_entries(status, "SYNC") == 2
    assert closed.state_entries(status, "BAND", start=700) == 0


def test_start_steps_take_the_lock_that_holds():
    status = status_record(COLD, lock_from=1400)
    status[1420] &= ~(1 << 4)
    assert closed.start_steps(status)["lock"] == 1421


@pytest.mark.parametrize("damage", ["unlocked", "no_trim", "early_lock", "order"])
def test_start_steps_of_a_bad_record_fail(damage):
    steps, lock_from = list(COLD), 1500
    if damage == "unlocked":
        lock_from = None
    elif damage == "no_trim":
        steps = [step for step in COLD if step[0] != "TRIM"]
        lock_from = 1300
    elif damage == "early_lock":
        lock_from = 0
    elif damage == "order":
        steps = COLD[:3] + [COLD[4], COLD[3]] + COLD[5:]
    with pytest.raises(ValueError):
        closed.start_steps(status_record(steps, lock_from))
