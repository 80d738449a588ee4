"""LoopFilter against aitq_logic in Icarus on one closed-loop sign sequence, cycle by cycle."""

import math
import random
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from aitq.logic_model import LoopFilter, SequencerAction

ROOT = Path(__file__).resolve().parent.parent
MODULES = ["aitq_logic", "seq", "dlf", "dsm", "bwservo", "lockdet", "regs", "bandcnt"]
SOURCES = [ROOT / "tests/rtl/tb_bittrue.sv"] + [ROOT / "rtl" / f"{name}.sv" for name in MODULES]

# A wide beta range and four short windows, so that two long windows follow within the run and beta
# moves both ways and meets a clamp.
SETTINGS = {"fine": 250, "gear": 0, "beta": 4096, "lag": 3, "caltarget": 129, "betamin": 2048,
            "betamax": 6144, "calfast": 4, "acqdwell": 192, "geardwell": 64, "window": 32,
            "threshold": 16}
CYCLES = 11500
LINE = re.compile(r"^cycle (\d+) fine (\d+) beta (\d+) gear (\d+) sat (\d+)$", re.M)


def model_for(settings):
    return LoopFilter(fine=settings["fine"], gear=settings["gear"], beta_track=settings["beta"],
                      calibrate=True, lag=settings["lag"],
                      acq_dwell=settings["acqdwell"], gear_dwell=settings["geardwell"],
                      lock_window=settings["window"], lock_threshold=settings["threshold"],
                      cal_target=settings["caltarget"], beta_min=settings["betamin"],
                      beta_max=settings["betamax"], cal_fast=settings["calfast"])


def closed_loop(settings, cycles, seed=5):
    """Signs from a phase model closed around LoopFilter, in fine-LSB cycles of phase.

    The detector's white noise is set so that the loop gain sits near the calibration target, and
    its decision reaches the logic one cycle after it was sampled."""
    rng = random.Random(seed)
    model = model_for(settings)
    target = settings["fine"] + 3.7
    phase, fine, decided = 2.0, settings["fine"], False
    signs, trace = [], []
    for _ in range(cycles):
        early = decided
        decided = phase + rng.gauss(0.0, 1.3) > 0.0
        fine = model.step(early)
        signs.append(int(early))
        trace.append((fine, model.beta, model.gear, int(model.sat)))
        phase += fine - target + rng.gauss(0.0, 0.05)
    return signs, trace


def rtl_trace(signs, settings, workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = Path(workdir) / "tb_bittrue.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "tb_bittrue", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    sign_file = Path(workdir) / "signs.txt"
    sign_file.write_text("".join(f"{sign}\n" for sign in signs))
    plusargs = [f"+{name}={value}" for name, value in settings.items()]
    ran = subprocess.run(["vvp", "-n", str(image), f"+signs={sign_file}", f"+cycles={len(signs)}", *plusargs],
                         capture_output=True, text=True, cwd=workdir, timeout=300)
    assert ran.returncode == 0 and "FAIL" not in ran.stdout, ran.stdout[-2000:] + ran.stderr
    rows = LINE.findall(ran.stdout)
    assert [int(row[0]) for row in rows] == list(range(len(rows))), "cycles missing in the RTL output"
    return [tuple(int(value) for value in row[1:]) for row in rows]


def first_difference(model, rtl):
    for k, (ours, theirs) in enumerate(zip(model, rtl)):
        if ours != theirs:
            return k, ours, theirs
    return None


@pytest.fixture(scope="module")
def sequence():
    return closed_loop(SETTINGS, CYCLES)


def test_sequence_covers_gears_and_calibration(sequence):
    _, trace = sequence
    gears = {gear for _, _, gear, _ in trace}
    betas = [beta for _, beta, _, _ in trace]
    assert gears == set(range(8))
    changes = [b - a for a, b in zip(betas, betas[1:]) if b != a]
    print(f"beta changes: {changes}")
    # four short windows and at least two long ones, both ways
    assert len(changes) >= 6
    assert any(step > 0 for step in changes) and any(step < 0 for step in changes)


def test_rtl_equals_model(sequence, tmp_path):
    signs, trace = sequence
    rtl = rtl_trace(signs, SETTINGS, tmp_path)
    assert len(rtl) == len(trace), f"the RTL ran {len(rtl)} loop cycles of {len(trace)}"
    difference = first_difference(trace, rtl)
    assert difference is None, "cycle %d: model (fine, beta, gear, sat) %s, RTL %s" % difference


def test_lag_one_short_differs(sequence, tmp_path):
    signs, trace = sequence
    rtl = rtl_trace(signs, dict(SETTINGS, lag=2), tmp_path)
    assert first_difference(trace, rtl) is not None


def test_compare_sees_one_lsb():
    trace = [(100, 4096, 7, 0)] * 4
    assert first_difference(trace, trace[:2] + [(101, 4096, 7, 0)] + trace[3:]) == (2, trace[2], (101, 4096, 7, 0))


def test_unknown_register_is_refused():
    with pytest.raises(TypeError):
        LoopFilter(setpoint=3)


def test_pinned_integrator_leaves_the_loop():
    model = LoopFilter(fine=510, gear=7, calibrate=False)
    with pytest.raises(SequencerAction):
        for _ in range(100000):
            model.step(False)


# tracking gear with beta pinned, so that the dither is on but the loop gain stays put

def tracking_run(sigma, beta, half_cycle=False, cycles=100000, seed=7):
    """Tracking gear around a phase model with white detector noise and one cycle of retiming.
    Returns, for every cycle, the sign the logic took, the phase that sign was decided on and the
    sign of the dither that reached y. With half_cycle the new code reaches the DCO half a REF cycle
    after the logic edge."""
    rng = random.Random(seed)
    model = LoopFilter(fine=300, gear=7, beta_track=beta, beta_min=beta, beta_max=beta)
    phase, last = 0.0, 300
    pipeline = [(False, 0.0), (False, 0.0)]
    rows = []
    for _ in range(cycles):
        early, decided_on = pipeline[0]
        fine = model.step(early)
        rows.append((1 if early else -1, decided_on, 1 if model.dither > 0 else -1))
        phase += ((fine + last) / 2 if half_cycle else fine) - 300.4
        last = fine
        pipeline = [pipeline[1], (phase + rng.gauss(0.0, sigma) > 0.0, phase)]
    return rows[2000:]


def lagged_mean(rows, column, lag):
    return sum(row[column] * earlier[2] for row, earlier in zip(rows[lag:], rows)) / (len(rows) - lag)


@pytest.fixture(scope="module")
def tracking():
    return tracking_run(1.6, 4096)


def test_dither_reaches_the_sampled_phase_at_lag_3(tracking):
    # phase moved by each dither sign, in units of its beta/4 step
    step = 4096 / 2 ** 14 / 4
    seen = {lag: lagged_mean(tracking, 1, lag) / step for lag in (2, 3, 4)}
    print({lag: round(value, 3) for lag, value in seen.items()})
    assert abs(seen[2]) < 0.15
    assert 0.85 < seen[3] < 1.1
    assert 0.8 < seen[4] <= seen[3] + 0.05


def test_half_cycle_late_code_shows_half_the_dither_at_lag_3():
    rows = tracking_run(1.6, 4096, half_cycle=True)
    step = 4096 / 2 ** 14 / 4
    seen = {lag: lagged_mean(rows, 1, lag) / step for lag in (3, 4)}
    print({lag: round(value, 3) for lag, value in seen.items()})
    assert 0.35 < seen[3] < 0.65
    assert 0.85 < seen[4] < 1.1


@pytest.mark.parametrize("sigma", [0.8, 1.6])
def test_calibration_count_follows_loop_gain(tracking, sigma):
    """The count at the lag is a quarter of the loop gain, K_BB * beta a cycle, where
    K_BB = sqrt(2/pi)/sigma_e and sigma_e adds the loop's own phase wander to the detector noise."""
    rows = tracking if sigma == 1.6 else tracking_run(sigma, 4096)
    wander = statistics.pstdev(row[1] for row in rows)
    sigma_e = math.hypot(sigma, wander)
    count = 4096 * lagged_mean(rows, 0, 3)
    expected = 4096 * math.sqrt(2 / math.pi) / sigma_e * (4096 / 2 ** 14) / 4
    print(f"sigma {sigma} ({sigma_e:.2f} with the wander): count {count:.0f} in 4096 cycles, expected {expected:.0f}")
    assert 0.75 * expected < count < 1.25 * expected
