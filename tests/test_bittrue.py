"""LoopFilter against aitq_logic in Icarus on one closed-loop sign sequence, cycle by cycle."""

import random
import re
import shutil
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
        LoopFilter(servo_set=3)


def test_pinned_integrator_leaves_the_loop():
    model = LoopFilter(fine=510, gear=7, calibrate=False)
    with pytest.raises(SequencerAction):
        for _ in range(100000):
            model.step(False)
