"""The loop logic in Icarus, closed around the phase-domain model through cocotb."""

from __future__ import annotations

import json
import logging
import math
import os
import re
import sys
import threading
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

from aitq.model import F_REF, N_DIV, Plant

ROOT = Path(__file__).resolve().parent.parent
CASES_MODULE = "closed_cases"
CASES_DIR = ROOT / "tests/cocotb"
TOP = CASES_DIR / "closed_top.sv"

REGISTERS = {
    "CTRL": 0x00, "COARSE": 0x01, "FINE": 0x02, "TAIL": 0x03, "START_GEAR": 0x04, "ACQ_DWELL": 0x05,
    "GEAR_DWELL": 0x06, "BIAS_WAIT": 0x07, "LOCK_WINDOW": 0x08, "LOCK_THRESHOLD": 0x09, "CAL_TARGET": 0x0A,
    "BETA_TRACK": 0x0B, "BAND_WINDOW": 0x0C, "TRIM_WAIT": 0x0D, "BAND_LIMIT": 0x0E, "CAL_LAG": 0x0F,
    "STATUS": 0x10, "COARSE_USED": 0x11, "FINE_USED": 0x12, "TAIL_USED": 0x13, "BETA_USED": 0x14,
    "BAND_ERROR": 0x15, "CAL_COUNT": 0x16, "BETA_MIN": 0x18, "BETA_MAX": 0x19, "CAL_FAST": 0x1A,
    "LOCK_RUN": 0x1B, "TRACK_TIMEOUT": 0x1C,
}

STATES = {"IDLE": 0, "BIAS": 1, "TRIM": 2, "SEQCHK": 3, "BAND": 4, "ACQ": 5, "HOP": 6, "GEAR": 7, "TRACK": 8,
          "HOLD": 9, "MANUAL": 10, "RESTART": 11, "SYNC": 12, "FAIL": 15}

# steps of a cold start and the sequencer states that belong to each
START_STEPS = (("bias", ("IDLE", "BIAS")), ("trim", ("TRIM",)), ("seqchk", ("SEQCHK", "RESTART")),
               ("band", ("BAND",)), ("acq", ("SYNC", "ACQ", "HOP")), ("gears", ("GEAR",)), ("lock", ("TRACK",)))

OUTPUTS = ("coarse", "fine", "tail", "gear", "lock", "lol", "fail", "track", "sat", "div_rst", "bias_en")
MODES = {"auto": 0, "hold": 1, "manual": 2}

# beta and alpha of gears 0 to 6, in fine LSB
GEAR_BETA = [32.0, 16.0, 8.0, 4.0, 2.0, 1.0, 0.5]
GEAR_ALPHA = [2.0, 0.5, 0.25, 0.125, 1 / 16, 1 / 32, 1 / 64]


def rtl_sources(root=ROOT):
    """The RTL list of the Makefile, in its order."""
    text = (Path(root) / "Makefile").read_text()
    found = re.search(r"^RTL\s*:=\s*((?:.*\\\n)*.*)$", text, re.M)
    if not found:
        raise RuntimeError("no RTL list in the Makefile")
    names = found.group(1).replace("\\\n", " ").split()
    sources = [Path(root) / name for name in names]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise RuntimeError(f"RTL sources missing: {missing}")
    return sources


def ctrl_word(mode="auto", preset=False, calibrate=True, relock=False):
    return MODES[mode] | (int(preset) << 2) | (int(calibrate) << 3) | (int(relock) << 4)


class Loop:
    """One closed run: the RTL clocked once a REF cycle, the plant stepped between edges.

    The plant sees the codes the RTL drives after each edge, from that edge plus the clock-to-output delay, and
    its sample at the next REF edge is on `early` and `ph` before that edge. So a sign sampled at REF k moves
    the fine code at REF k+1 plus clock-to-output, as in the hardware.

    With `ref_running` false the plant still steps on the REF grid, but no REF edge reaches the RTL and `ph`
    is inverted half a cycle after each step, so DIV keeps running from the free-running DCO.
    """

    HALF_NS = 4

    def __init__(self, dut, params, *, seed=1, f_ref=F_REF, start_error_s=0.0, fine_at_s=None, watch="BETA_USED"):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time

        self.Timer = Timer
        self.get_sim_time = get_sim_time
        self.dut = dut
        self.params = params
        self.f_ref = f_ref
        self.target_hz = N_DIV * f_ref
        self.plant = Plant(params, seed, f_ref=f_ref, start_error_s=start_error_s)
        self.fine_at_s = fine_at_s
        self.cycle = 0
        self.watch = watch
        self.records = {name: [] for name in ("coarse", "fine", "tail", "gear", "lock", "lol", "fail", "track",
                                              "sat", "div_rst", "bias_en", "error_s", "early", "watched",
                                              "ref_phase_s", "div_phase_s", "ref")}
        self.codes = None
        self.release = 0
        self.ref_running = True

        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.qlag.value = 1
        dut.ahi_i.value = 0
        dut.ahi_q.value = 0
        dut.ph.value = 0
        dut.div_run.value = 0
        dut.we.value = 0
        dut.addr.value = REGISTERS[watch]
        dut.wdata.value = 0
        self.driven = {}
        self.inputs = {name: getattr(dut, name) for name in ("early", "ph", "div_run", "ahi_i", "ahi_q", "qlag", "we",
                                                             "addr", "wdata")}
        self.outputs = [(name, getattr(dut, name)) for name in OUTPUTS] + [("watched", dut.rdata)]

    def _read(self):
        return {name: int(handle.value) for name, handle in self.outputs}

    def _drive(self, name, value):
        if self.driven.get(name) != value:
            self.inputs[name].value = value
            self.driven[name] = value

    async def tick(self, write=None):
        """One REF cycle, with an optional bus write (register name, value) on its edge."""
        dut = self.dut
        if self.codes is None:
            await self.Timer(self.HALF_NS, "ns")
            self.codes = self._read()
        codes = self.codes

        sample = self.plant.cycle(codes["coarse"], codes["fine"], self.fine_at_s, tail=codes["tail"],
                                  div_rst=bool(codes["div_rst"]))
        running = not math.isnan(sample.div_phase_s)
        self._drive("div_run", int(running))
        self._drive("early", sample.early)
        self._drive("ph", sample.ph)
        self._drive("ahi_i", sample.ahi_i)
        self._drive("ahi_q", sample.ahi_q)
        self._drive("qlag", sample.qlag)
        if write is not None:
            name, value = write
            self._drive("we", 1)
            self._drive("addr", REGISTERS[name])
            self._drive("wdata", value)
        await self.Timer(self.HALF_NS, "ns")

        # without REF the harness does not invert ph, so we do
        if self.ref_running:
            dut.clk.value = 1
        elif running:
            self._drive("ph", sample.ph ^ 0xFF)
        await self.Timer(self.HALF_NS, "ns")
        if write is not None:
            self._drive("we", 0)
            self._drive("addr", REGISTERS[self.watch])
            await self.Timer(1, "ps")
        self.codes = codes = self._read()
        dut.clk.value = 0

        self.cycle += 1
        records = self.records
        for name, value in codes.items():
            records[name].append(value)
        records["error_s"].append(sample.error_s)
        records["early"].append(sample.early)
        records["ref_phase_s"].append(sample.ref_phase_s)
        records["div_phase_s"].append(sample.div_phase_s)
        records["ref"].append(int(self.ref_running))
        return codes

    async def reset(self, held=2):
        self.dut.rst_n.value = 0
        for _ in range(held):
            await self.tick()
        self.dut.rst_n.value = 1
        self.release = self.cycle
        # writes in the first two cycles after release are lost
        for _ in range(2):
            await self.tick()

    def stop_ref(self):
        """Stop REF from the next cycle on; returns the time of the last REF edge in ns."""
        self.ref_running = False
        return self.get_sim_time("ns") - self.HALF_NS

    def start_ref(self):
        self.ref_running = True

    async def write(self, name, value):
        await self.tick((name, value))

    async def read(self, name):
        """A register read between edges; the watched register is put back after."""
        self.dut.addr.value = REGISTERS[name]
        await self.Timer(1, "ps")
        value = int(self.dut.rdata.value)
        self.dut.addr.value = REGISTERS[self.watch]
        await self.Timer(1, "ps")
        return value

    async def setup(self, registers):
        for name, value in registers.items():
            await self.write(name, int(value))

    async def run(self, cycles, stop=None):
        """Run until `cycles` more REF cycles have passed or stop(codes) is true."""
        for _ in range(cycles):
            codes = await self.tick()
            if stop is not None and stop(codes):
                return True
        return False

    def arrays(self):
        return {name: np.asarray(values, dtype=float) for name, values in self.records.items()}

    def frequency(self, coarse, fine):
        return self.params.frequency(int(coarse), int(fine))


# checks on a recorded run

def first_true(flags, start=0):
    """Index of the first true entry at or after start, or None."""
    hits = np.flatnonzero(np.asarray(flags, dtype=bool)[start:])
    return None if len(hits) == 0 else int(hits[0]) + start


def start_steps(status, start=0):
    """Cycles from `start` to the end of each step of a cold start, from STATUS read once a cycle.

    Each step ends after its last cycle before the lock that holds to the end of the record, so a hop or a
    return to acquisition is counted in the step it goes back to. The lock step ends where that lock is
    asserted. A record that does not end in lock, misses a step or takes them out of order raises ValueError.
    """
    status = np.asarray(status, dtype=int)
    if status.ndim != 1 or not 0 <= start < len(status):
        raise ValueError("STATUS must be a record that reaches past the start")
    state, lock = status & 0xF, (status >> 4) & 1
    if not lock[-1]:
        raise ValueError("the record does not end in lock")
    held = first_true(lock[::-1] == 0)
    locked = 0 if held is None else len(lock) - held
    if locked <= start:
        raise ValueError("lock was asserted before the start")

    ends = {}
    for step, names in START_STEPS:
        if step == "lock":
            ends[step] = locked - start
            continue
        inside = np.flatnonzero(np.isin(state[start:locked], [STATES[name] for name in names]))
        if len(inside) == 0:
            raise ValueError(f"the record has no {step} step before lock")
        ends[step] = int(inside[-1]) + 1
    if any(later < earlier for earlier, later in zip(list(ends.values()), list(ends.values())[1:])):
        raise ValueError(f"the steps end out of order: {ends}")
    return ends


def state_entries(status, name, start=0):
    """How many times the sequencer entered a state from `start` on."""
    inside = (np.asarray(status, dtype=int)[start:] & 0xF) == STATES[name]
    return int(np.count_nonzero(inside[1:] & ~inside[:-1]) + (len(inside) > 0 and inside[0]))


def reachable_bands(params, target_hz, margin_lsb=4):
    """Coarse codes whose fine range holds the target at least margin_lsb from either end."""
    bands = []
    for coarse in range(len(params.band_hz)):
        fine = (target_hz - params.band_hz[coarse]) / params.kf_hz[coarse]
        if margin_lsb <= fine <= 511 - margin_lsb:
            bands.append(coarse)
    return bands


def code_steps(fine, gear, beta_track_lsb, loaded=None):
    """Largest step of the fine code against its bound 2 beta + alpha + 2 LSB, cycle by cycle.

    The filter registers its gains and the delta-sigma adds an edge, so the bound takes the largest beta of
    the last five cycles.
    loaded marks cycles where the sequencer sets the code itself (a preset, a hop's re-centring), whose steps
    into and out of them are left out. Returns (worst excess over the bound, index of the step's end), the
    excess negative while every step is inside.
    """
    fine = np.asarray(fine, dtype=float)
    gear = np.asarray(gear, dtype=int)
    if len(fine) < 2 or len(gear) != len(fine):
        raise ValueError("fine and gear must be equal arrays of two cycles or more")

    def bound(g):
        if g == 7:
            return 2 * beta_track_lsb + beta_track_lsb / 256 + 2
        return 2 * GEAR_BETA[g] + GEAR_ALPHA[g] + 2

    # the code answers gains set up to four edges back
    recent = [gear[max(0, index - 4):index + 1] for index in range(1, len(gear))]
    limits = np.array([max(bound(g) for g in window) for window in recent])
    excess = np.abs(np.diff(fine)) - limits
    if loaded is not None:
        loaded = np.asarray(loaded, dtype=bool)
        skip = loaded[:-1] | loaded[1:]
        excess[skip] = -np.inf
        if np.all(skip):
            raise ValueError("every step is a loaded one")
    worst = int(np.argmax(excess))
    return float(excess[worst]), worst + 1


def near(flags, cycles):
    """Flags widened by `cycles` either side."""
    flags = np.asarray(flags, dtype=bool)
    wide = flags.copy()
    for shift in range(1, cycles + 1):
        wide[shift:] |= flags[:-shift]
        wide[:-shift] |= flags[shift:]
    return wide


def jitter_transfer_bandwidth(ref_phase, div_phase, f_ref=F_REF, segment=2048, bands_per_decade=8):
    """-3 dB frequency of the transfer from REF phase to DIV phase, and its largest band gain in dB.

    H(f) = S_xy / S_xx from Welch averages, averaged into log-spaced bands from 50 kHz to 30 MHz, then
    |H| = 1 / sqrt(1 + (f / f_bw)^2) fitted in log magnitude. A single-bin estimate is too noisy for a
    few hundred microseconds of run, which is why we fit rather than look for the crossing.
    """
    from scipy import optimize, signal

    ref_phase = np.asarray(ref_phase, dtype=float)
    div_phase = np.asarray(div_phase, dtype=float)
    if ref_phase.shape != div_phase.shape or len(ref_phase) < 4 * segment:
        raise ValueError("REF and DIV phases must be equal arrays of at least four segments")
    if not (np.all(np.isfinite(ref_phase)) and np.all(np.isfinite(div_phase))):
        raise ValueError("a phase sample is not finite")

    frequency, cross = signal.csd(ref_phase, div_phase, fs=f_ref, nperseg=segment, detrend="linear")
    _, auto = signal.welch(ref_phase, fs=f_ref, nperseg=segment, detrend="linear")
    if np.any(auto[1:] <= 0):
        raise ValueError("the REF phase carries no power to measure a transfer with")

    # log-spaced bands
    edges = np.logspace(np.log10(50e3), np.log10(min(30e6, f_ref / 2)), 1 + round(
        bands_per_decade * np.log10(min(30e6, f_ref / 2) / 50e3)))
    centres, gains = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if np.any(inside):
            centres.append(np.sqrt(low * high))
            gains.append(abs(cross[inside].sum() / auto[inside].sum()))
    centres, gains = np.array(centres), np.array(gains)
    if len(centres) < 8 or np.any(gains <= 0):
        raise ValueError("too few bands to fit: use a longer run")

    def misfit(log_bandwidth):
        model = -0.5 * np.log1p((centres / 10 ** log_bandwidth) ** 2)
        return float(np.sum((np.log(gains) - model) ** 2))

    best = optimize.minimize_scalar(misfit, bounds=(np.log10(centres[0]), np.log10(centres[-1])),
                                    method="bounded")
    bandwidth = 10 ** best.x
    if not best.success or not centres[0] * 1.01 < bandwidth < centres[-1] / 1.01:
        raise ValueError("the transfer has no -3 dB corner inside 50 kHz to 30 MHz")
    peaking = 20 * math.log10(gains.max())
    return float(bandwidth), float(peaking)


def linear_bandwidth(params, beta_lsb, sigma_e_s, coarse):
    """f_BW = K_BB beta K_F T_REF f_REF / (2 pi f0) with K_BB = sqrt(2/pi) / sigma_e."""
    gain = math.sqrt(2 / math.pi) / sigma_e_s * beta_lsb * params.kf_hz[coarse] / (N_DIV * F_REF) / F_REF
    return gain * F_REF / (2 * math.pi)


# results, one JSON object a case, written by the cocotb module and read by the bench

def record(path, **outcome):
    with open(path, "a") as handle:
        handle.write(json.dumps(outcome, default=float) + "\n")


def read_results(path):
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} was not written: the cocotb run did not reach any case")
    outcomes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            outcome = json.loads(line)
        except json.JSONDecodeError as error:
            raise RuntimeError(f"{path}:{number} is not a result line: {error}") from error
        if not {"case", "passed", "detail"} <= set(outcome):
            raise RuntimeError(f"{path}:{number} lacks case, passed or detail")
        outcomes.append(outcome)
    return outcomes


def read_xunit(path):
    """Names of cocotb tests that failed or errored, and the count of tests run."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} was not written")
    tree = ElementTree.parse(path)
    failed, count = [], 0
    for case in tree.iter("testcase"):
        count += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    return failed, count


def run(folder, *, sources=None, groups=("sweep", "main"), tests=None):
    """Build the RTL and run the case groups, at most two at once. Returns the outcomes and crashed tests.

    tests: names of cocotb tests to run (None runs every test of each group).
    """
    from concurrent.futures import ThreadPoolExecutor

    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(path).resolve() for path in (sources or rtl_sources())] + [TOP]
    build = folder / "build"

    def build_image(always):
        runner = get_runner("icarus")
        # every group's own build call finds the image up to date, which the runner would print as a warning
        runner.log.setLevel(logging.ERROR)
        runner.build(sources=sources, hdl_toplevel="closed_top", build_dir=build, timescale=("1ns", "1ps"),
                     always=always, log_file=folder / "build.log")
        return runner

    # the runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(CASES_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)

    build_image(True)
    building = threading.Lock()

    # a runner keeps per-run state, so each group gets its own
    def one(group):
        with building:
            runner = build_image(False)
        work = folder / group
        work.mkdir(parents=True, exist_ok=True)
        results = work / "results.jsonl"
        if results.exists():
            results.unlink()
        xunit = work / "results.xml"
        environment = {
            "AITQ_RESULTS": str(results),
            "AITQ_GROUP": group,
        }
        runner.test(test_module=CASES_MODULE, hdl_toplevel="closed_top", build_dir=build, test_dir=work,
                    extra_env=environment, results_xml=str(xunit), log_file=work / "cocotb.log", seed=1, testcase=tests)
        return results, xunit

    with ThreadPoolExecutor(max_workers=2) as pool:
        finished = list(pool.map(one, groups))

    outcomes, crashed = [], []
    for results, xunit in finished:
        failed, count = read_xunit(xunit)
        if count == 0:
            raise RuntimeError(f"{xunit} holds no test")
        crashed += failed
        outcomes += read_results(results)
    return outcomes, crashed
