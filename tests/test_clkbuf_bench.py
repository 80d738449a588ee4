"""The clock buffer bench's delay, duty and input admittance readings."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import clkbuf  # noqa: E402
from aitq import codes, measure, sim  # noqa: E402

HERTZ = 4e9
PERIOD = 1 / HERTZ


def clock(delay_ps, high=0.5, cycles=8, steps=400):
    """A sine input and a 1.2 V square output whose rising edge follows the input's by delay_ps."""
    t = np.arange(cycles * steps) * PERIOD / steps
    source = 0.6 * np.sin(2 * np.pi * HERTZ * t)
    turns = ((t - delay_ps * 1e-12) / PERIOD) % 1
    out = np.where(turns < high, 1.2, 0.0)
    return t, source, out


@pytest.mark.parametrize("delay_ps", [37.0, 80.0, 160.0])
def test_edge_delay_reads_the_delay(delay_ps):
    t, source, out = clock(delay_ps)
    assert clkbuf.edge_delay(t, source, out, 0.6, PERIOD) * 1e12 == pytest.approx(delay_ps, abs=1.0)


def test_edge_delay_sees_an_inverted_output():
    t, source, out = clock(37.0)
    assert clkbuf.edge_delay(t, source, 1.2 - out, 0.6, PERIOD) * 1e12 == pytest.approx(37.0 + 125.0, abs=1.0)


def test_edge_delay_fails_without_output_edges_or_with_drift():
    t, source, out = clock(37.0)
    with pytest.raises(sim.SimError):
        clkbuf.edge_delay(t, source, np.full_like(t, 1.2), 0.6, PERIOD)
    stretched = np.interp(t, t * 1.03, out)
    with pytest.raises(sim.SimError):
        clkbuf.edge_delay(t, source, stretched, 0.6, PERIOD)


def test_duty_in_both_senses():
    t, _, out = clock(37.0, high=0.3)
    assert clkbuf.duty(t, out, 0.6, PERIOD) == pytest.approx(0.3, abs=0.01)
    assert clkbuf.duty(t, 1.2 - out, 0.6, PERIOD) == pytest.approx(0.7, abs=0.01)


def test_input_admittance_of_a_capacitor_and_a_resistor():
    t = np.arange(7 * 400) * PERIOD / 400
    voltage = 0.45 + 0.33 * np.sin(2 * np.pi * HERTZ * t)
    slope = 0.33 * 2 * np.pi * HERTZ * np.cos(2 * np.pi * HERTZ * t)
    capacitor = clkbuf.input_admittance(t, 20e-15 * slope, voltage, HERTZ)
    assert capacitor.imag / (2 * np.pi * HERTZ) == pytest.approx(20e-15, rel=0.01)
    assert abs(capacitor.real) < 1e-6
    resistor = clkbuf.input_admittance(t, (voltage - 0.45) / 20e3, voltage, HERTZ)
    assert resistor.real == pytest.approx(50e-6, rel=0.01)
    assert abs(resistor.imag) < 1e-6
    outward = clkbuf.input_admittance(t, -20e-15 * slope, voltage, HERTZ)
    assert outward.imag < 0


def test_input_admittance_refuses_garbled_input():
    t = np.arange(7 * 400) * PERIOD / 400
    voltage = 0.45 + 0.33 * np.sin(2 * np.pi * HERTZ * t)
    with pytest.raises(measure.MeasureError):
        clkbuf.input_admittance(t, np.full_like(t, np.nan), voltage, HERTZ)
    with pytest.raises(measure.MeasureError):
        clkbuf.input_admittance(t, voltage[:-1], voltage, HERTZ)
    with pytest.raises(measure.MeasureError):
        clkbuf.input_admittance(t, voltage, np.full_like(t, 0.45), HERTZ)


def test_tank_drive_covers_every_corner_of_the_limits():
    limits = (ROOT / "signoff" / "aitq.limits.toml").read_text()
    corners = set(re.findall(r'(?m)^\[\[corner\]\]\s*\nname = "(\w+)"', limits))
    assert corners and corners <= set(codes.TANK_DRIVE)
    for peak, common in codes.TANK_DRIVE.values():
        assert 0.2 < peak < 0.5 and 0.3 < common < 0.7


def test_testbench_refuses_a_corner_without_drive():
    assert "sin(0.515 0.33 4e+09" in clkbuf.testbench("ss")
    with pytest.raises(sim.SimError):
        clkbuf.testbench("ff_hot_low")


def write_sample(folder, corner, seed, sigma):
    run = folder / "spec" / "clkbuf" / f"{corner}_sample_{seed}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(
        f"delay_ps = 150.0\ndelay_sigma_ps = {sigma}\nduty_pct = 51.0\npower_mw = 2.8\n"
        f"cin_p_ff = 19.0\ncin_n_ff = 20.0\ncpu_min = 0.9\n# corner {corner} sample {seed}\n")


def test_pool_gives_the_root_mean_square_of_the_sample_sigmas(tmp_path):
    for seed, sigma in enumerate((0.1, 0.2, 0.2), start=1):
        write_sample(tmp_path, "ss", seed, sigma)
    result = clkbuf.pool(tmp_path)
    assert result["samples"] == 3
    assert result["sigma_ps"] == pytest.approx(np.sqrt((0.01 + 0.04 + 0.04) / 3))
    assert result["sigma_low_ps"] == pytest.approx(0.1)
    assert result["cpu_min"] == pytest.approx(0.9)


def test_pool_refuses_a_folder_without_samples(tmp_path):
    with pytest.raises(sim.SimError):
        clkbuf.pool(tmp_path)
    run = tmp_path / "spec" / "clkbuf" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("clkbuf bench failed: 3 output edges for 30 input edges\n")
    with pytest.raises(sim.SimError):
        clkbuf.pool(tmp_path)
