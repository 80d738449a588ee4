import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


class Corner:
    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder

    def deck(self, title, body, stdcells=False):
        return f"* {title}\n{body}\n.end\n"


def test_probe_bands_share_one_deck(tmp_path):
    bench_module = model_bench()
    bench = object.__new__(bench_module.Bench)
    bench.corner, bench.vdd, bench.tank_cell = Corner(tmp_path), 1.2, tmp_path / "tank.spice"
    decks = []

    # each band rings at 3.6 GHz plus 20 MHz a code, written as the deck's wrdata would be
    def run(name, deck):
        decks.append(deck)
        folder = tmp_path / name
        folder.mkdir()
        t = np.arange(0, bench_module.PROBE_NS * 1e-9, 5e-12)
        for code in bench_module.BAND_PROBES:
            wave = 0.4 * np.sin(2 * np.pi * (3.6e9 + 20e6 * code) * t)
            np.savetxt(folder / f"{name}{code}.txt", np.column_stack([t, wave, t, -wave]))
        return ""

    bench.run = run
    probes = bench.tuning()
    assert list(probes) == bench_module.BAND_PROBES
    for code, hertz in probes.items():
        assert hertz == pytest.approx(3.6e9 + 20e6 * code, rel=1e-4)

    deck, = decks
    control = deck.split(".control")[1]
    assert control.count("reset") == control.count("tran ") == len(bench_module.BAND_PROBES)
    # every run sets all five coarse bits before its reset
    for code, run in zip(bench_module.BAND_PROBES, control.split("reset")[:-1]):
        bits = dict(re.findall(r"alterparam lc(\d)=(\S+)", run))
        assert [float(bits[str(k)]) for k in range(5)] == [1.2 * ((code >> k) & 1) for k in range(5)]
    assert len(re.findall(r"(?m)^vlc_a_\d a_lc\d 0 pwl\(0\.0000n \{lc\d\}\)$", deck)) == 5


def test_tank_and_divider_decks_keep_the_sequence_detectors_on_the_tanks():
    bench = model_bench()

    def instances(text):
        return {line.split()[0].lower() for line in text.splitlines() if line[:1].lower() == "x"}

    tank = instances(bench.derived_pll("tank", bench.TANK_DROP))
    divider = instances(bench.derived_pll("divider", bench.DIVIDER_DROP))
    detectors = {"xbbpd", "xqlag", "xqdum"}
    assert tank & detectors == {"xqlag", "xqdum"}
    assert divider & detectors == detectors


@pytest.mark.parametrize("qlag", [1, 0])
def test_cold_start_needs_the_detector_to_read_q_lagging(tmp_path, monkeypatch, qlag):
    from aitq import model

    bench = model_bench()
    monkeypatch.setattr(bench, "COLD_PHASES", 1)
    params = model.Params(**{**model.parameters("tt").__dict__, "qlag_lagging": qlag})
    slowest = bench.cold_lock(params, tmp_path / "cold")
    if qlag:
        assert slowest is not None and 5 < slowest["lock_us"] < 20
    else:
        assert slowest is None
