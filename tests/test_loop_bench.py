"""The loop bench's own helpers: codes from bit levels and the REF waveform."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402


def test_code_reads_most_significant_first():
    assert loop.code_value([1.2, 0, 0, 0, 0, 0, 0, 0, 0], 1.2) == 256
    assert loop.code_value([0, 0, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 1
    assert loop.code_value([0, 1.2, 0, 0, 0, 1.2, 0, 1.2, 1.2], 1.2) == 139


def test_code_threshold_is_mid_supply():
    assert loop.code_value([0.59, 0.61], 1.2) == 1
    assert loop.code_value([0.61, 0.59], 1.2) == 2


def pwl_points(text):
    body = re.search(r"pwl\((.*)\)", text).group(1).split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(body[::2], body[1::2])]


def test_ref_edges_land_where_asked():
    points = pwl_points(loop.ref_source([1.0, 9.025, 17.025], 1.2))
    rising = [t for (t, v), (_, v_next) in zip(points, points[1:]) if v == 0 and v_next == 1.2]
    assert rising == pytest.approx([1.0, 9.025, 17.025])
    assert all(b >= a for (a, _), (b, _) in zip(points, points[1:]))


def test_ref_source_has_its_impedance():
    assert re.search(r"(?m)^rref refsrc refin 50$", loop.ref_source([1.0], 1.2))


def test_codes_along_a_run_match_single_reads():
    levels = [[1.2, 0.0, 1.2], [0.0, 0.0, 1.2], [0.0, 1.2, 1.2]]
    codes = loop.read_codes(levels, 1.2)
    assert codes.tolist() == [loop.code_value(list(column), 1.2) for column in zip(*levels)]
    assert codes.tolist() == [4, 1, 7]


def test_lag_is_latency_rounded_up_plus_one():
    assert loop.lag_from_latency(17.5e-9) == 4
    assert loop.lag_from_latency(18.4e-9) == 4
    assert loop.lag_from_latency(12.0e-9) == 3
    assert loop.lag_from_latency(16.0e-9) == 3
    assert loop.lag_from_latency(4.0e-9) == 2


def test_check_edges_release_then_sample():
    first = loop.RELEASE_NS + 8.6
    edges = loop.check_edges(first, 5)
    assert edges[0] == loop.RELEASE_NS
    assert edges[1:] == pytest.approx([first + 8 * k for k in range(5)])
    assert edges[1] - edges[0] > loop.REF_PERIOD_NS / 2


def test_model_with_twice_the_fine_step_misses_the_match():
    import dataclasses

    from aitq import model

    params = model.parameters("tt")
    coarse, fine = params.tuning(4e9)
    fine = round(fine)
    starts = (15e-12, -15e-12)
    base = loop.model_cancel_time(model, params, coarse, fine, starts)
    # the preset frequency stays where it was, so only the gain differs
    band = [f - step * fine for f, step in zip(params.band_hz, params.kf_hz)]
    doubled = dataclasses.replace(params, band_hz=band, kf_hz=[2 * step for step in params.kf_hz])
    assert doubled.frequency(coarse, fine) == pytest.approx(params.frequency(coarse, fine))
    twice = loop.model_cancel_time(model, doubled, coarse, fine, starts)
    assert loop.model_cancel_time(model, params, coarse, fine, starts) == base
    assert twice < base
    assert abs(twice - base) / base > loop.MODEL_TOLERANCE


def lock_run(tmp_path, lock_points, stop_ns=1000.0, hold_ns=120.0):
    """ngspice on a lock line given as a PWL, with the settling run's stop on it; returns the run's end."""
    text = " ".join(f"{t}n {v}" for t, v in lock_points)
    deck = ["* lock stop", f"vlock llock 0 pwl({text})", "rlock llock 0 1k", ".control",
            loop.lock_stop("1n", stop_ns, hold_ns, 1.2), "wrdata lock.txt v(llock)", ".endc", ".end", ""]
    (tmp_path / "lock.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "lock.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return np.loadtxt(tmp_path / "lock.txt", ndmin=2)[-1, 0] * 1e9


def test_settling_run_ends_once_lock_has_held(tmp_path):
    # lock rises at 100 ns, drops at 150 ns and rises again at 200 ns for good
    points = [(0, 0), (100, 0), (100.03, 1.2), (150, 1.2), (150.03, 0), (200, 0), (200.03, 1.2)]
    assert lock_run(tmp_path, points) == pytest.approx(200 + 120, abs=2)


def test_settling_run_without_lock_runs_to_its_end(tmp_path):
    points = [(0, 0), (100, 0), (100.03, 1.2), (150, 1.2), (150.03, 0)]
    assert lock_run(tmp_path, points) == pytest.approx(1000, abs=1e-3)


def edge_run(tmp_path, points, count, after_ns, stop_ns=100.0):
    """ngspice on a DIV line given as a PWL, with the fit run's stop on it; returns the run's end."""
    text = " ".join(f"{t}n {v}" for t, v in points)
    deck = ["* edge stop", f"vdiv ph0 0 pwl({text})", "rdiv ph0 0 1k", ".control",
            loop.edge_stop("0.1n", stop_ns, "v(ph0)", count, after_ns, 0.5, 1.2), "wrdata div.txt v(ph0)",
            ".endc", ".end", ""]
    (tmp_path / "div.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "div.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return np.loadtxt(tmp_path / "div.txt", ndmin=2)[-1, 0] * 1e9


def div_pulses(rises_ns, high_ns=4.0):
    points = [(0, 0)]
    for rise in rises_ns:
        points += [(rise, 0), (rise + 0.05, 1.2), (rise + high_ns, 1.2), (rise + high_ns + 0.05, 0)]
    return points


def test_fit_run_ends_on_its_third_edge_after_the_release(tmp_path):
    # the edge at 2 ns comes before the release and is not counted
    points = div_pulses([2, 12, 22, 32, 42])
    assert edge_run(tmp_path, points, 3, after_ns=7.0) == pytest.approx(32.53, abs=0.11)


def test_fit_run_counts_an_edge_that_is_high_at_the_release(tmp_path):
    points = div_pulses([5, 12, 22, 32, 42])
    assert edge_run(tmp_path, points, 2, after_ns=7.0) == pytest.approx(22.53, abs=0.11)


def test_fit_run_without_its_edges_runs_to_its_end(tmp_path):
    assert edge_run(tmp_path, div_pulses([12, 22]), 3, after_ns=7.0) == pytest.approx(100, abs=1e-3)


class Corner:
    def __init__(self, name):
        self.name = name


def band_bench(corner, hertz):
    """A bench whose band runs read hertz(coarse), with the runs it made in reads."""
    bench = object.__new__(loop.Bench)
    bench.corner = Corner(corner)
    bench.reads = []

    def band(coarse):
        bench.reads.append(coarse)
        return hertz(coarse)

    bench.band = band
    return bench


def test_band_search_starts_from_the_nearest_code():
    from aitq import model

    start, _ = model.parameters("tt").tuning(loop.F_TARGET + loop.TABLE_OFFSET_HZ)
    bench = band_bench("tt", lambda coarse: loop.F_TARGET + 21e6 * (coarse - start) - 3e6)
    assert bench.band_search()[0] == start
    assert bench.reads == [start]


def test_band_search_reads_the_neighbour_of_a_far_band():
    from aitq import model

    start, _ = model.parameters("ff").tuning(loop.F_TARGET + loop.TABLE_OFFSET_HZ)
    # 11 MHz high with 19 MHz steps, so the band below lies nearer
    bench = band_bench("ff", lambda coarse: loop.F_TARGET + 19e6 * (coarse - start) + 11e6)
    assert bench.band_search()[0] == start - 1
    assert bench.reads == [start, start - 1]


def test_every_pll_instance_sits_on_a_supply_domain():
    from aitq import sim

    supplies = sim.pll_supplies()
    assert len(supplies) == 5 and sim.pll_ports()[-1] == "vss"
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "pll.spice").read_text())
    used = set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and "cparasitic" not in words:
            assert "vdd" not in words, line
            used |= set(words) & set(supplies)
    assert used == set(supplies)


def test_check_deck_has_a_source_a_domain():
    lines = loop.Bench.pll_lines(type("Stub", (), {"vdd": 1.2})(), [1.0])
    sources = [line.split() for line in lines.splitlines() if line.startswith("vvdd")]
    assert [words[1] for words in sources] == ["vdd_osc", "vdd_div", "vdd_clk", "vdd_lane", "vdd_drv"]
    instance = next(line for line in lines.splitlines() if line.startswith("xpll")).split()
    assert instance[-7:] == ["vdd_osc", "vdd_div", "vdd_clk", "vdd_lane", "vdd_drv", "0", "pll"]


def test_loop_deck_leaves_out_only_the_clock_loads():
    text = (ROOT / "spice" / "pll.spice").read_text()
    reduced = loop.without_clock_loads(text)
    gone = {line.split()[0] for line in text.splitlines() if line.strip()} - \
        {line.split()[0] for line in reduced.splitlines() if line.strip()}
    assert gone == {f"xs_{phase}{k}" for phase in ("i", "q", "ib", "qb") for k in range(4)}
    assert "xbuf_i " in reduced and "xbbpd " in reduced and "xw_clk_i " in reduced
    assert "xqlag " in reduced and "xqdum " in reduced
    with pytest.raises(loop.sim.SimError):
        loop.without_clock_loads(text.replace("xs_i0 ", "xs_x0 "))
