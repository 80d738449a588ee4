"""The dco bench's own helpers: the trim search, the oxide walk, the open-loop copy and the code lines."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
from aitq import sim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dco"
HOLD_DECK = dco.hold_deck


class FakeCorner:
    vdd = 1.2
    folder = Path("trim_runs")

    def deck(self, title, body, stdcells=False):
        return body


@pytest.fixture(autouse=True)
def no_replay(monkeypatch):
    monkeypatch.setattr(dco, "hold_deck", lambda corner, tail, tank_file: (f"hold {tail}", dco.TRIM_READ_NS))


def trim_runner(threshold, garble=None, early=None):
    """A run that sets ahi when the tail code is at or above threshold, and logs the codes it saw.

    A trial reads high at or above early (threshold unless given), and its read after the wait at or
    above threshold.
    """
    seen, held = [], []
    early = threshold if early is None else early

    def run(name, deck, span):
        kind, code = re.fullmatch(r"(trim|hold)(\d+)", name).groups()
        code = int(code)
        if kind == "hold":
            held.append(code)
            return f"hold_ahi_i = {1.2 if code >= threshold else 0.0}\nhold_ahi_q = 0.0"
        seen.append(code)
        high = 1.2 if code >= early else 0.0
        lines = [f"trim_ahi_i = {high}", "trim_ahi_q = 0.0"]
        lines += [f"{key} = 0.5" for key in ("trim_vpk_i", "trim_vpk_q", "trim_vref", "trim_idd",
                                              "trim_max", "trim_min", "trim_qmax", "trim_qmin")]
        if garble == code:
            lines = ["error: measure trim_ahi_i failed"]
        return "\n".join(lines)

    run.held = held
    return run, seen


@pytest.mark.parametrize("threshold, expected", [(5, 4), (16, 15), (0, 0), (8, 7), (9, 8)])
def test_trim_ends_on_largest_code_below_the_threshold(threshold, expected):
    run, seen = trim_runner(threshold)
    code, trials = dco.trim_search(FakeCorner(), run)
    assert code == expected
    assert seen[0] == 8 and len(seen) == 4


@pytest.mark.parametrize("early, threshold, expected", [(6, 4, 3), (16, 5, 4), (9, 8, 7)])
def test_trim_reads_a_low_trial_again_after_the_wait(early, threshold, expected):
    run, seen = trim_runner(threshold, early=early)
    code, trials = dco.trim_search(FakeCorner(), run)
    assert code == expected
    assert run.held == [code for code in seen if code < early]


def test_trim_read_is_the_sequencer_wait_less_the_synchronizer():
    regs = (ROOT / "rtl" / "regs.sv").read_text()
    logic = (ROOT / "rtl" / "aitq_logic.sv").read_text()
    assert re.search(r"trim_wait\s*<=\s*16'd(\d+);", regs).group(1) == str(dco.TRIM_WAIT_CYCLES)
    assert ".ahi(ahi_pipe[1])" in logic and dco.SYNC_CYCLES == 2
    assert dco.TRIM_READ_NS == pytest.approx(304.0)


def evaluate(source, t):
    """A B source's expression of time, on a time vector."""
    expression = source.split("v=", 1)[1].replace("cos(", "np.cos(").replace("sin(", "np.sin(")
    return eval(expression, {"np": np, "time": t})


def test_replayed_cycle_follows_the_sampled_one():
    period = 1 / 3.9e9
    t = np.sort(np.concatenate([np.linspace(0, 6 * period, 301), [0.37 * period, 2.91 * period]]))
    wave = 0.45 + 0.3 * np.sin(2 * np.pi * t / period + 0.4) + 0.02 * np.cos(4 * np.pi * t / period)
    source = dco.fourier_source("tank_0", "i_p", t, wave, t[100], period)
    assert source.startswith("btank_0 i_p 0 v=")
    later = np.linspace(0, 3 * period, 500)
    expected = np.interp(later + t[100], t, wave)
    assert np.max(np.abs(evaluate(source, later) - expected)) < 2e-3


def test_hold_deck_replays_the_last_cycle_until_the_read(tmp_path):
    period = 1 / 4e9
    t = np.linspace(0, 16e-9, 3201)
    phases = [0, np.pi, -np.pi / 2, np.pi / 2]
    columns = []
    for phase in phases:
        columns += [t, 0.5 + 0.3 * np.sin(2 * np.pi * t / period + phase)]
    np.savetxt(tmp_path / "tank.txt", np.column_stack(columns))
    deck, stop = HOLD_DECK(FakeCorner(), 3, tmp_path / "tank.txt")
    assert len(re.findall(r"(?m)^btank_\d (i_p|i_n|q_p|q_n) 0 v=", deck)) == 4
    assert f"meas tran hold_ahi_i find v(ahi_i) at={dco.TRIM_READ_NS}n" in deck
    step = float(re.search(r"(?m)^tran (\S+)p ", deck).group(1))
    assert step == pytest.approx(period * 1e12 / dco.HOLD_STEPS_PER_CYCLE, rel=1e-3)
    assert "xcmp_q vpk_q vref ahi_q ib_c1 vdd 0 amp_cmp" in deck and stop > dco.TRIM_READ_NS


def test_trim_takes_either_comparator():
    def run(name, deck, span):
        if name.startswith("hold"):
            return "hold_ahi_i = 0.0\nhold_ahi_q = 0.0"
        code = int(name[4:])
        values = {key: 0.5 for key in ("trim_vpk_i", "trim_vpk_q", "trim_vref", "trim_idd",
                                        "trim_max", "trim_min", "trim_qmax", "trim_qmin")}
        values["trim_ahi_i"] = 0.0
        values["trim_ahi_q"] = 1.2 if code >= 3 else 0.0
        return "\n".join(f"{key} = {value}" for key, value in values.items())

    assert dco.trim_search(FakeCorner(), run)[0] == 2


def test_trim_fails_on_a_failed_measure():
    run, _ = trim_runner(5, garble=4)
    with pytest.raises(sim.SimError):
        dco.trim_search(FakeCorner(), run)


def test_oxide_walk_finds_every_device_once():
    cells = dco.read_subcircuits([CASES / "oxide_cells.spice"])
    devices = dco.mos_terminals(cells, "top", {"a": "n1", "b": "n2", "ctl": "c", "vdd": "vdd", "vss": "0"}, "xt")
    assert sorted(devices) == sorted([
        ("n1", "c", "xt.mid", "0"), ("xt.mid", "c", "n1", "vdd"),
        ("n2", "c", "0", "0"), ("n2", "c", "vdd", "vdd")])


def test_oxide_walk_of_a_missing_cell_fails():
    cells = dco.read_subcircuits([CASES / "oxide_cells.spice"])
    assert dco.mos_terminals(cells, "leaf", {}, "x")
    with pytest.raises(KeyError):
        dco.mos_terminals(cells, "absent", {}, "x")


def test_open_loop_copy_takes_the_gates_out():
    text = dco.open_loop_cells()
    assert ".subckt core_open t_p t_n ct c_p c_n vbp vdd vss gx_p gx_n" in text
    assert re.search(r"(?m)^xsw_p t_p gx_n vss", text) and re.search(r"(?m)^xsw_n t_n gx_p vss", text)
    assert re.search(r"(?m)^xcore_i .* gi_p gi_n core_open$", text)
    assert re.search(r"(?m)^xcore_q .* gq_p gq_n core_open$", text)


def test_open_loop_copy_fails_when_the_core_changes(monkeypatch, tmp_path):
    (tmp_path / "spice").mkdir()
    for name in ("core", "qdco"):
        text = (ROOT / "spice" / f"{name}.spice").read_text()
        if name == "core":
            text = text.replace("xsw_p t_p t_n vss", "xsw_p t_p t_n tail")
        (tmp_path / "spice" / f"{name}.spice").write_text(text)
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(sim.SimError):
        dco.open_loop_cells()


def test_setting_resets_then_sets_every_code_lsb_first():
    # the sources are inverted, as each code line is driven by a kit inverter
    lines = dco.setting(FakeCorner(), 0b1010, 0b00011, 0b100000001)
    assert lines[0] == "reset"
    assert "alter vt1 dc = 0.0" in lines and "alter vt0 dc = 1.2" in lines and "alter vt3 dc = 0.0" in lines
    assert "alter vc0 dc = 0.0" in lines and "alter vc4 dc = 1.2" in lines
    assert "alter vf8 dc = 0.0" in lines and "alter vf1 dc = 1.2" in lines
    assert len(lines) == 1 + 4 + 5 + 9


def test_code_lines_start_at_zero_through_inverters():
    deck = dco.testbench(FakeCorner())
    sources = re.findall(r"(?m)^v([tcf]\d) \w+ 0 dc (\S+)$", deck)
    drivers = re.findall(r"(?m)^xb([tcf]\d) \w+ \w+ vdd 0 (\S+)$", deck)
    assert len(sources) == 18 and all(level == "1.2" for _, level in sources)
    assert len(drivers) == 18 and all(cell == "sg13g2_inv_1" for _, cell in drivers)


def counted_rise_log(tmp_path, first, periods, stop_ns=3.0):
    """ngspice on a sine at 2 GHz up to 1 ns and 4 GHz after, read by the bench's rise measures.

    Its rising crossings are at 0.46 and 0.96 ns, then at 1.23 ns and every 0.25 ns on.
    """
    phase = "2*pi*(2e9*min(time, 1n) + 4e9*max(time - 1n, 0))"
    deck = ["* counted rises", "r1 a 0 1k", f"ba 0 a i=sin({phase} + 0.5)*1m", ".control",
            f"tran 1p {stop_ns}n", "let vi = v(a)"]
    deck += dco.rise_measures("probe", first, periods) + [".endc", ".end", ""]
    (tmp_path / "rises.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "rises.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


@pytest.mark.parametrize("first, periods, hertz", [(5, 2, 4e9), (3, 4, 4e9), (1, 2, 2 / 0.77e-9)])
def test_rises_are_counted_from_the_start(tmp_path, first, periods, hertz):
    values = sim.measures(counted_rise_log(tmp_path, first, periods))
    assert values["probe_hz"] == pytest.approx(hertz, rel=0.01)


def test_rise_beyond_the_run_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.measures(counted_rise_log(tmp_path, 5, 2, stop_ns=2.0))


def test_band_estimate_follows_the_guess_from_the_trim_band():
    assert dco.band_estimate(3.9e9, dco.TRIM_CODES[0]) == pytest.approx(3.9e9)
    assert dco.band_estimate(3.9e9, 0) == pytest.approx(3.9e9 * 3.65 / (3.65 + 0.8 * 16 / 31))
    assert dco.band_estimate(3.9e9, 31) > 3.9e9 > dco.band_estimate(3.9e9, 0)


@pytest.mark.parametrize("hertz", [3.4e9, 4.5e9])
def test_run_reaches_its_last_rise_at_five_percent_slow(hertz):
    stop = dco.stop_ns(13, hertz)
    assert 13 / (0.95 * hertz) * 1e9 <= stop < 13 / (0.95 * hertz) * 1e9 + 0.011


def test_trim_trial_ends_on_either_comparator():
    deck, _ = dco.trim_deck(FakeCorner(), 8)
    assert "stop when v(ahi_i) > 0.6" in deck and "stop when v(ahi_q) > 0.6" in deck
    assert re.search(r"(?m)^meas tran trim_ahi_i max v\(ahi_i\)$", deck)
    assert re.search(r"(?m)^meas tran trim_vpk_i avg v\(vpk_i\) from=\$&trim_from to=\$&trim_end$", deck)


def test_inline_comments_are_dropped():
    assert dco.uncommented("xn1 a b c d sg13_lv_nmos w=1u $ minimum, static") == "xn1 a b c d sg13_lv_nmos w=1u"
    assert dco.uncommented("xn1 a b c d sg13_lv_nmos ; driver") == "xn1 a b c d sg13_lv_nmos"
    assert dco.uncommented("vbias$1 a 0 1") == "vbias$1 a 0 1"


def test_bench_walk_reads_the_top_level_and_every_cell_below():
    cells = dco.read_subcircuits([CASES / "oxide_cells.spice"])
    text = (CASES / "oxide_bench.spice").read_text()
    devices = dict(dco.mos_devices(cells, dco.instance_lines(text), {}, ""))
    assert devices == {
        "xtop.xleaf.xn1": ("n1", "c", "xtop.mid", "0"), "xtop.xleaf.xp1": ("xtop.mid", "c", "n1", "vdd"),
        "xtop.xinv.xn0": ("n2", "c", "0", "0"), "xtop.xinv.xp0": ("n2", "c", "vdd", "vdd"),
        "xdrv.xn0": ("c", "cin", "0", "0"), "xdrv.xp0": ("c", "cin", "vdd", "vdd"),
        "xn0": ("n2", "cin", "0", "0")}


def test_bench_walk_fails_on_a_cell_it_cannot_read():
    cells = dco.read_subcircuits([CASES / "oxide_cells.spice"])
    with pytest.raises(sim.SimError):
        dco.mos_devices(cells, [["xq", "a", "b", "vdd", "0", "unknown_cell"]], {}, "")


def test_loop_gain_breaks_both_cores_and_drives_them_in_quadrature(monkeypatch):
    monkeypatch.setattr(dco, "testbench", lambda corner, **kick: f"* bench {kick['dco']}")
    deck, _ = dco.loop_gain_deck(FakeCorner(), 3)
    assert "gi_p gi_n gq_p gq_n qdco_open" in deck
    drives = dict(re.findall(r"(?m)^vdrive_(\w+) drive_g\w+ 0 dc 0 ac 0.5 (\S+)$", deck))
    assert drives == {"ip": "0", "in": "180", "qp": "-90", "qn": "90"}
    assert "alter @vdrive_qp[acphase] = 90" in deck and "alter @vdrive_qn[acphase] = -90" in deck
    lag, lead = deck.index("meas ac gain_lag"), deck.index("meas ac gain_lead")
    assert deck.index("alter @vdrive_qp[acphase]") > lag and lead > lag
    # each mode's response is projected back onto its own drive
    assert "(v(i_p) - v(i_n) + 1 * j(v(q_p) - v(q_n))) / 2" in deck
    assert "(v(i_p) - v(i_n) + -1 * j(v(q_p) - v(q_n))) / 2" in deck


def test_samplers_are_left_out_of_the_tank_runs():
    assert len(re.findall(r"(?m)^xs_\w+ clk_\w+ vdd 0 sampler$", dco.testbench(FakeCorner()))) == 16
    decks = [dco.trim_deck(FakeCorner(), 8)[0],
             dco.coarse_deck(FakeCorner(), 4, [0, 1], "coarse", 3.9e9)[0],
             dco.fine_deck(FakeCorner(), 4, 28, 4.2e9, 4.1e9, (18, 300))[0],
             dco.startup_deck(FakeCorner(), 3)[0]]
    for deck in decks:
        assert "sampler" not in deck
        assert len(re.findall(r"(?m)^xbuf_\w+ .* clkbuf$", deck)) == 4
        assert len(re.findall(r"(?m)^xw_clk_\w+ clk_\w+ 0 cparasitic c=80f$", deck)) == 4


def test_comparators_stay_only_where_a_run_reads_them():
    comparators = r"(?m)^xcmp_[iq] vpk_[iq] vref ahi_[iq] ib_c[01] vdd 0 amp_cmp$"
    for deck in (dco.testbench(FakeCorner()), dco.trim_deck(FakeCorner(), 8)[0]):
        assert len(re.findall(comparators, deck)) == 2
    for deck in (dco.coarse_deck(FakeCorner(), 4, [0, 1], "coarse", 3.9e9)[0],
                 dco.fine_deck(FakeCorner(), 4, 28, 4.2e9, 4.1e9, (18, 300))[0],
                 dco.startup_deck(FakeCorner(), 3)[0]):
        assert "amp_cmp" not in deck
        assert len(re.findall(r"(?m)^xpk_[iq] [iq]_p [iq]_n vpk_[iq] vdd 0 peak_det$", deck)) == 2


def test_startup_run_takes_half_the_steps_of_the_frequency_runs():
    deck, _ = dco.startup_deck(FakeCorner(), 3)
    step_ps = float(re.search(r"(?m)^tran ([0-9.]+)p ", deck).group(1))
    assert 1e12 / (step_ps * dco.guess_hertz(0)) == pytest.approx(dco.START_STEPS_PER_CYCLE, rel=1e-3)
    assert dco.START_STEPS_PER_CYCLE * 2 == dco.STEPS_PER_CYCLE


def test_coarse_runs_stop_past_the_code_below():
    deck, span = dco.coarse_deck(FakeCorner(), 4, [3, 4, 5], "coarse", 3.9e9)
    for end in ("lo", "hi"):
        first = float(re.search(rf"(?m)^let c3{end}_stop = (\S+)e-9$", deck).group(1))
        assert first == max(dco.stop_ns(12, dco.band_estimate(3.9e9, 3)), dco.COARSE_WINDOW_NS + 0.5)
        for below, code in ((3, 4), (4, 5)):
            rule = f"let c{code}{end}_stop = c{below}{end}_b * {dco.COARSE_STOP_MARGIN}"
            assert deck.index(f"meas tran c{below}{end}_b ") < deck.index(rule)
            # set before the run below is destroyed, and used by this code's own run
            assert deck.index(rule) < deck.index(f"set c{code}{end}_stop = $&c{code}{end}_stop") \
                < deck.index("destroy all", deck.index(rule)) < deck.index(f"p $c{code}{end}_stop\n")
        assert len(re.findall(rf"(?m)^tran \S+p \$c\d{end}_stop$", deck)) == 3
        assert len(re.findall(rf"(?m)^echo c\d{end}_stop = \$c\d{end}_stop$", deck)) == 3
    assert "to=" not in deck.split("meas tran c3lo_max", 1)[1].splitlines()[0]
