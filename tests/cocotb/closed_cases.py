"""Cases of the logic bench: aitq_logic closed around the phase-domain model."""

import dataclasses
import itertools
import math
import os
import re
import traceback

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

from aitq import closed, model
from aitq.closed import Loop, ctrl_word, first_true, reachable_bands

GROUP = os.environ.get("AITQ_GROUP", "main")
RESULTS = os.environ.get("AITQ_RESULTS", "results.jsonl")
DUMP = os.environ.get("AITQ_DUMP")
ONLY = os.environ.get("AITQ_ONLY")

COLD_LIMIT_S = 20e-6
HOLD_CYCLES = 256
TRACK_CYCLES = 51200       # 0.41 ms at 125 MHz
FALSE_LOCK_HZ = 2e6
FALSE_LOCK_S = 1e-9


def report(case, passed, detail, loop=None, **figures):
    closed.record(RESULTS, case=case, group=GROUP, passed=bool(passed), detail=detail, **figures)
    if DUMP and loop is not None and not passed:
        os.makedirs(DUMP, exist_ok=True)
        np.savez(os.path.join(DUMP, f"{case}.npz"), **loop.arrays())


async def guarded(case, body):
    """Run one case; an exception (an x on an output, a model error) fails it and the next case goes on."""
    if ONLY and not re.search(ONLY, case):
        return
    try:
        await body()
    except Exception as error:  # noqa: BLE001
        report(case, False, f"crashed: {type(error).__name__}: {error}")
        cocotb.log.error("%s crashed\n%s", case, traceback.format_exc())


# checks shared by the cases

def false_locks(loop, records, target_hz, start=0):
    """Cycles with lock high while the code is off the target or the phase is slipping."""
    lock = records["lock"][start:].astype(bool)
    if not lock.any():
        return 0, None
    coarse = records["coarse"][start:].astype(int)
    fine = records["fine"][start:].astype(int)
    error = np.abs(np.nan_to_num(records["error_s"][start:], nan=1.0))
    frequency = np.array([loop.frequency(c, f) for c, f in zip(coarse, fine)])
    bad = lock & ((np.abs(frequency - target_hz) > FALSE_LOCK_HZ) | (error > FALSE_LOCK_S))
    hits = np.flatnonzero(bad)
    return len(hits), (int(hits[0]) + start if len(hits) else None)


def settled_frequency(loop, records, cycles=64):
    coarse = records["coarse"][-cycles:].astype(int)
    fine = records["fine"][-cycles:]
    return float(np.mean([loop.frequency(c, round(f)) for c, f in zip(coarse, fine)]))


def judge_lock(loop, records, target_hz, start, limit_cycles):
    """Lock within limit_cycles of start, in a band that reaches the target, held, and never false."""
    problems = []
    lock_at = first_true(records["lock"], start)
    fails_at = first_true(records["fail"], start)
    count, first_bad = false_locks(loop, records, target_hz, start)
    if fails_at is not None:
        problems.append(f"fail asserted at cycle {fails_at - start}")
    if lock_at is None:
        problems.append("never locked")
    elif lock_at - start > limit_cycles:
        problems.append(f"locked after {(lock_at - start) / loop.f_ref * 1e6:.2f} us")
    if count:
        problems.append(f"false lock in {count} cycles from cycle {first_bad - start}")
    if lock_at is not None:
        coarse = int(records["coarse"][lock_at])
        if coarse not in reachable_bands(loop.params, target_hz, margin_lsb=0):
            problems.append(f"locked in band {coarse}, which does not reach the target")
        dropped = first_true(records["lock"][lock_at:] == 0)
        if dropped is not None:
            error = np.nanmax(np.abs(records["error_s"][lock_at:lock_at + dropped + 1]))
            problems.append(f"lock dropped {dropped} cycles after it was asserted, with the phase error "
                            f"inside {error * 1e12:.1f} ps")
    detail = ""
    if lock_at is not None:
        detail = (f"lock at {(lock_at - start) / loop.f_ref * 1e6:.2f} us in band {int(records['coarse'][lock_at])} "
                  f"fine {int(records['fine'][lock_at])}")
    return problems, detail, lock_at


def stop_after_lock(loop, hold):
    state = {"since": None}

    def stop(codes):
        if codes["lock"]:
            if state["since"] is None:
                state["since"] = loop.cycle
            return loop.cycle - state["since"] >= hold
        state["since"] = None
        return bool(codes["fail"]) and loop.cycle > loop.release + 64

    return stop


def start_phase(index):
    # k/8 of a REF period, and a 2 GHz clock phase that steps by about a quarter each time
    return index * (1.0 / model.F_REF / 8 + 125e-12)


async def start(loop, registers=None, **control):
    await loop.reset()
    await loop.setup(registers or {})
    await loop.write("CTRL", ctrl_word(**control))


# cold start sweep

def sweep_targets(params, stride_mhz):
    coarse, _ = params.tuning(4e9)
    step = params.band_hz[coarse + 1] - params.band_hz[coarse]
    return [4e9 + offset * 1e6 for offset in range(0, int(math.ceil(step / 1e6)), stride_mhz)]


async def cold_sweep(dut, corner, stride_mhz):
    params = model.parameters(corner)
    targets = sweep_targets(params, stride_mhz)
    for number, target in enumerate(targets):
        for phase in range(8):
            case = f"cold_{corner}_{target / 1e6:.0f}MHz_phase{phase}"

            async def body():
                f_ref = target / model.N_DIV
                loop = Loop(dut, params, seed=1000 * number + phase + 1, f_ref=f_ref,
                            start_error_s=start_phase(phase))
                await start(loop)
                limit = round(COLD_LIMIT_S * f_ref)
                await loop.run(limit + HOLD_CYCLES, stop_after_lock(loop, HOLD_CYCLES))
                records = loop.arrays()
                problems, detail, lock_at = judge_lock(loop, records, target, loop.release, limit)
                lock_us = (lock_at - loop.release) / f_ref * 1e6 if lock_at is not None else math.nan
                report(case, not problems, "; ".join(problems) or detail, loop, lock_us=lock_us)

            await guarded(case, body)


@cocotb.test(skip=GROUP != "sweep")
async def cold_start_tt_ss(dut):
    await cold_sweep(dut, "tt", 1)
    await cold_sweep(dut, "ss", 1)


@cocotb.test(skip=GROUP != "main")
async def cold_start_ff(dut):
    await cold_sweep(dut, "ff", 1)


# unreachable reference, 20 % high and 20 % low

@cocotb.test(skip=GROUP != "main")
async def reference_unreachable(dut):
    for corner, f_ref in itertools.product(("tt", "ss", "ff"), (150e6, 100e6)):
        case = f"ref_{f_ref / 1e6:.0f}MHz_{corner}"

        async def body():
            params = model.parameters(corner)
            loop = Loop(dut, params, seed=7, f_ref=f_ref)
            await start(loop)
            await loop.run(6000, stop_after_lock(loop, 64))
            records = loop.arrays()
            fail_at = first_true(records["fail"])
            lock_at = first_true(records["lock"])
            problems = []
            if lock_at is not None:
                problems.append(f"lock asserted at cycle {lock_at - loop.release}")
            if fail_at is None:
                problems.append(f"search failure never reported in 6000 cycles ({6000 / f_ref * 1e6:.0f} us)")
            detail = "" if fail_at is None else f"failure reported at {(fail_at - loop.release) / f_ref * 1e6:.2f} us"
            report(case, not problems, "; ".join(problems) or detail + ", lock never asserted", loop)

        await guarded(case, body)


# preset starts that the loop cannot finish in their band (R13)

async def off_band(dut, corner, case, fine, gear, above_lsb=50):
    params = model.parameters(corner)
    target = params.frequency(14, 511) + above_lsb * params.kf_hz[14]
    f_ref = target / model.N_DIV
    loop = Loop(dut, params, seed=11, f_ref=f_ref)
    await start(loop, {"COARSE": 14, "FINE": fine, "START_GEAR": gear}, preset=True)
    await loop.run(12000, stop_after_lock(loop, 1024))
    records = loop.arrays()

    count, first_bad = false_locks(loop, records, target, loop.release)
    fail_at = first_true(records["fail"])
    running = first_true(records["div_rst"] == 0, loop.release)
    gears = records["gear"][running:].astype(int)
    back = bool(np.any((gears[1:] == 0) & (gears[:-1] > 0))) or gear == 0
    hops = int(np.count_nonzero(np.diff(records["coarse"][running:])))
    locked_right = bool(records["lock"][-1]) and abs(settled_frequency(loop, records) - target) < FALSE_LOCK_HZ

    problems = []
    if count:
        problems.append(f"lock held off frequency in {count} cycles from cycle {first_bad - loop.release}")
    if not (locked_right or fail_at is not None):
        problems.append("neither locked on the target nor reported failure in 12000 cycles")
    if gear > 0 and not back and fail_at is None:
        problems.append("never returned to acquisition")
    outcome = "locked on the target" if locked_right else ("failure reported" if fail_at is not None else "open")
    report(case, not problems, "; ".join(problems) or
           f"{outcome}, {hops} band hops, final band {int(records['coarse'][-1])}, returned to acquisition {back}, "
           f"sat in {int(records['sat'][running:].sum())} cycles",
           loop)


@cocotb.test(skip=GROUP != "main")
async def pinned_late(dut):
    for corner in ("tt", "ss", "ff"):
        case = f"pinned_late_{corner}"
        await guarded(case, lambda: off_band(dut, corner, case, 100, 0))


@cocotb.test(skip=GROUP != "main")
async def saturated_tracking(dut):
    # With the target 5 LSB above the top code the phase runs one way for thousands of cycles, so the
    # integrator climbs at beta/256 a cycle from 511 into its clamp. With 50 LSB from fine 341 the phase
    # slips every 170 cycles or so, the integrator hardly moves, and only the tracking timeout can end it.
    for corner in ("tt", "ss", "ff"):
        for fine, above, name in ((511, 5, "saturated_tracking"), (341, 50, "tracking_off_band")):
            case = f"{name}_{corner}"
            await guarded(case, lambda: off_band(dut, corner, case, fine, 7, above))


# calibration in tracking gear

async def tracking_run(dut, params, case, *, registers=None, fine_at_s=None, judge_bandwidth):
    target = model.N_DIV * model.F_REF
    coarse, fine = params.tuning(target)
    loop = Loop(dut, params, seed=21, fine_at_s=fine_at_s, watch="BETA_USED")
    # A divider restart leaves DIV up to 1 ns late, which tracking gear would take thousands of cycles to
    # pull in, so the run starts in acquisition gear as after a band search.
    await start(loop, dict({"COARSE": coarse, "FINE": round(fine), "START_GEAR": 0}, **(registers or {})),
                preset=True)
    beta_min = await loop.read("BETA_MIN")
    beta_max = await loop.read("BETA_MAX")
    await loop.run(TRACK_CYCLES)
    records = loop.arrays()

    run = slice(loop.release + 12500, None)
    beta = records["watched"][loop.release + 8:] / 2 ** 14
    reads = {f"{cycles / model.F_REF * 1e6:.0f}": beta[cycles - 8] for cycles in (4096, 12500, 25000, TRACK_CYCLES)
             if cycles - 8 < len(beta)}
    bandwidth, _ = closed.jitter_transfer_bandwidth(records["ref_phase_s"][run], records["div_phase_s"][run])
    sigma_e = math.sqrt(np.nanvar(records["error_s"][run]) + params.detector_noise_s ** 2)
    linear = closed.linear_bandwidth(params, float(np.mean(beta[12500:])), sigma_e, coarse)
    outside = np.flatnonzero((beta * 2 ** 14 < beta_min) | (beta * 2 ** 14 > beta_max))
    count, _ = false_locks(loop, records, target, loop.release)

    problems = []
    if len(outside):
        problems.append(f"beta {beta[outside[0]]:.4f} LSB outside its clamp at cycle {outside[0]}")
    if judge_bandwidth and not 1e6 <= bandwidth <= 4e6:
        problems.append(f"bandwidth {bandwidth / 1e6:.2f} MHz outside 1 to 4 MHz")
    if count:
        problems.append(f"false lock in {count} cycles")
    readings = ", ".join(f"{value:.4f} LSB at {time} us" for time, value in reads.items())
    detail = (f"beta read {readings}; clamp {beta_min / 2 ** 14:.4f} to {beta_max / 2 ** 14:.4f} LSB; "
              f"jitter transfer from 0.1 to 0.41 ms {bandwidth / 1e6:.2f} MHz, "
              f"linear estimate {linear / 1e6:.2f} MHz at sigma_e {sigma_e * 1e12:.3f} ps")
    report(case, not problems, "; ".join(problems + [detail]), loop, bandwidth_mhz=bandwidth / 1e6,
           beta_end_lsb=float(beta[-1]))


@cocotb.test(skip=GROUP != "main")
async def reference_jitter(dut):
    for corner in ("tt", "ss", "ff"):
        case = f"ref_jitter_0p5ps_{corner}"
        params = dataclasses.replace(model.parameters(corner), ref_jitter_s=0.5e-12)
        await guarded(case, lambda: tracking_run(dut, params, case, judge_bandwidth=True))


@cocotb.test(skip=GROUP != "main")
async def calibration_faults(dut):
    params = dataclasses.replace(model.parameters("tt"), ref_jitter_s=0.1e-12)
    await guarded("cal_lag_short_tt", lambda: tracking_run(dut, params, "cal_lag_short_tt",
                                                           registers={"CAL_LAG": 2}, judge_bandwidth=False))
    await guarded("cal_mid_cycle_tt", lambda: tracking_run(dut, params, "cal_mid_cycle_tt",
                                                           fine_at_s=0.5 / model.F_REF, judge_bandwidth=False))


# modes, relock and reset

async def locked_cold_start(dut, params, seed, **control):
    loop = Loop(dut, params, seed=seed)
    await start(loop, **control)
    limit = round(COLD_LIMIT_S * model.F_REF)
    await loop.run(limit + HOLD_CYCLES, stop_after_lock(loop, HOLD_CYCLES))
    return loop, limit


@cocotb.test(skip=GROUP != "main")
async def modes(dut):
    params = model.parameters("tt")
    target = model.N_DIV * model.F_REF

    async def hold():
        loop, limit = await locked_cold_start(dut, params, 31)
        await loop.write("CTRL", ctrl_word("hold"))
        mark = loop.cycle
        await loop.run(1000)
        records = loop.arrays()
        problems = []
        for name in ("coarse", "fine", "tail", "gear", "watched"):
            values = records[name][mark + 2:]
            if np.ptp(values) != 0:
                problems.append(f"{name} moved in HOLD ({values.min():.0f} to {values.max():.0f})")
        report("hold_mid_track_tt", not problems, "; ".join(problems) or
               "codes, gear and beta frozen for 1000 cycles of HOLD", loop)

        # Back in AUTO the loop carries on from where HOLD stopped it, and the phase that drifted during
        # HOLD must be pulled in again within the cold-start time.
        await loop.write("CTRL", ctrl_word("auto"))
        back = loop.cycle
        await loop.run(limit)
        records = loop.arrays()
        more, detail, _ = judge_lock(loop, records, target, back, limit)
        drift = records["error_s"][back]
        settled = np.nanmax(np.abs(records["error_s"][-HOLD_CYCLES:]))
        if settled > 5e-12:
            more.append(f"phase error still {settled * 1e12:.1f} ps after 20 us")
        report("resume_after_hold_tt", not more, "; ".join(more + [f"phase error {drift * 1e12:.0f} ps when HOLD "
                                                                  f"ended"]) if more else
               f"{detail} after AUTO, from a phase error of {drift * 1e12:.0f} ps when HOLD ended to "
               f"under {settled * 1e12:.1f} ps at 20 us", loop)

    async def manual():
        loop = Loop(dut, params, seed=32)
        await loop.reset()
        await loop.setup({"COARSE": 9, "FINE": 300, "TAIL": 5})
        await loop.write("CTRL", ctrl_word("manual"))
        problems = []
        expected = {"coarse": 9, "fine": 300, "tail": 5}
        for registers in ({}, {"FINE": 123}, {"TAIL": 11, "COARSE": 27}):
            await loop.setup(registers)
            mark = loop.cycle
            await loop.run(64)
            records = loop.arrays()
            expected.update({name.lower(): value for name, value in registers.items()})
            for name, value in expected.items():
                seen = set(records[name][mark + 2:].astype(int))
                if seen != {value}:
                    problems.append(f"{name} {sorted(seen)} in MANUAL, register {value}")
        await loop.write("CTRL", ctrl_word("auto"))
        back = loop.cycle
        limit = round(COLD_LIMIT_S * model.F_REF)
        await loop.run(limit + HOLD_CYCLES, stop_after_lock(loop, HOLD_CYCLES))
        more, detail, _ = judge_lock(loop, loop.arrays(), target, back, limit)
        report("manual_tt", not (problems or more), "; ".join(problems + more) or
               f"codes followed the registers, then {detail} after AUTO", loop)

    async def relock():
        loop, limit = await locked_cold_start(dut, params, 33, relock=True)
        jump_at = loop.plant.edge + 64
        loop.plant.modulate(lambda edge: 4e-9 if edge >= jump_at else 0.0)
        mark = loop.cycle + 64
        await loop.run(64 + 3 * limit, stop_after_lock(loop, HOLD_CYCLES))
        records = loop.arrays()
        problems = []
        lost = first_true(records["lock"][mark:] == 0)
        if lost is None:
            problems.append("lock never dropped after a 4 ns REF phase step")
        else:
            more, detail, _ = judge_lock(loop, records, target, mark + lost, limit)
            problems += more
        report("relock_after_loss_tt", not problems, "; ".join(problems) or
               f"lock dropped {lost} cycles after a 4 ns REF step, then {detail}", loop)

    async def reset_mid_run():
        loop, limit = await locked_cold_start(dut, params, 34)
        loop.dut.rst_n.value = 0
        await loop.run(3)
        records = loop.arrays()
        expected = {"coarse": 16, "fine": 256, "gear": 0, "lock": 0, "fail": 0, "div_rst": 1, "bias_en": 0}
        problems = [f"{name} {records[name][-1]:.0f} in reset, not {value}" for name, value in expected.items()
                    if records[name][-1] != value]
        loop.dut.rst_n.value = 1
        back = loop.cycle
        loop.release = back
        await loop.run(limit + HOLD_CYCLES, stop_after_lock(loop, HOLD_CYCLES))
        more, detail, _ = judge_lock(loop, loop.arrays(), target, back, limit)
        report("reset_mid_run_tt", not (problems or more), "; ".join(problems + more) or
               f"reset values on every output, then {detail} after release", loop)

    for case, body in (("hold_mid_track_tt", hold), ("manual_tt", manual), ("relock_after_loss_tt", relock),
                       ("reset_mid_run_tt", reset_mid_run)):
        await guarded(case, body)


# a missing reference

# The REF-activity check flags a missing REF at most LIMIT + 4 DIV periods after the last REF edge, and the
# harness runs DIV once a REF-grid cycle.
REF_LOST_DIV_PERIODS = 12
DIV_PERIOD_NS = 8
REF_GAP_CYCLES = 6250      # 50 us
SEARCH_GAP_CYCLES = 1000   # 8 us
REF_RETURN_STEP_S = 3e-9
BAND = 4


async def edge_time(trigger, times):
    await trigger
    times.append(get_sim_time("ns"))


async def ref_gap(loop, cycles, step_s):
    """REF stopped for `cycles` cycles of its grid, then back with its phase moved by step_s.

    Returns the cycle the gap began, the time of the last REF edge and the times at which lock fell and lol
    rose, each None where it did not happen.
    """
    dut = loop.dut
    fell, rose = [], []
    watchers = []
    if loop.codes["lock"]:
        watchers.append(cocotb.start_soon(edge_time(FallingEdge(dut.lock), fell)))
    if not loop.codes["lol"]:
        watchers.append(cocotb.start_soon(edge_time(RisingEdge(dut.lol), rose)))
    began = loop.cycle
    last_ns = loop.stop_ref()
    await loop.run(cycles)
    back = loop.plant.edge + 1
    loop.plant.modulate(lambda edge: step_s if edge >= back else 0.0)
    loop.start_ref()
    for watcher in watchers:
        watcher.cancel()
    return began, last_ns, fell[0] if fell else None, rose[0] if rose else None


def judge_gap(records, began, cycles, last_ns, fell_ns, rose_ns, was_locked):
    """lock low, lol high and no failure through the gap, from the bound on."""
    problems = []
    bound_ns = REF_LOST_DIV_PERIODS * DIV_PERIOD_NS
    if was_locked:
        if fell_ns is None:
            problems.append("lock never fell while REF was missing")
        elif fell_ns - last_ns > bound_ns:
            problems.append(f"lock fell {fell_ns - last_ns:.0f} ns after the last REF edge")
    if rose_ns is not None and rose_ns - last_ns > bound_ns:
        problems.append(f"lol rose {rose_ns - last_ns:.0f} ns after the last REF edge")
    settled = slice(began + REF_LOST_DIV_PERIODS, began + cycles)
    if np.any(records["lock"][settled]):
        problems.append("lock high while REF was missing")
    if not np.all(records["lol"][settled]):
        problems.append("lol low while REF was missing")
    if np.any(records["fail"][began:began + cycles]):
        problems.append("fail asserted while REF was missing")
    timing = ", ".join(f"{name} {value - last_ns:.0f} ns" for name, value in (("lock fell", fell_ns),
                                                                             ("lol rose", rose_ns))
                       if value is not None)
    return problems, f"{timing or 'lock was low and lol high already'} after the last REF edge"


@cocotb.test(skip=GROUP != "main")
async def reference_missing(dut):
    params = model.parameters("tt")
    target = model.N_DIV * model.F_REF
    limit = round(COLD_LIMIT_S * model.F_REF)

    async def after_lock():
        loop, _ = await locked_cold_start(dut, params, 35, relock=True)
        was_locked = bool(loop.codes["lock"])
        began, last_ns, fell_ns, rose_ns = await ref_gap(loop, REF_GAP_CYCLES, REF_RETURN_STEP_S)
        back = loop.cycle
        await loop.run(limit + HOLD_CYCLES, stop_after_lock(loop, HOLD_CYCLES))
        records = loop.arrays()
        problems, timing = judge_gap(records, began, REF_GAP_CYCLES, last_ns, fell_ns, rose_ns, was_locked)
        if not was_locked:
            problems.insert(0, "no lock before REF stopped")
        more, detail, lock_at = judge_lock(loop, records, target, back, limit)
        if lock_at is not None and records["lol"][lock_at]:
            more.append("lol still high at relock")
        report("ref_stopped_after_lock_tt", not (problems or more), "; ".join(problems + more) or
               f"REF stopped for 50 us: {timing}; back 3 ns late with relock on, then {detail}", loop)

    async def in_search():
        loop = Loop(dut, params, seed=36)
        await start(loop)
        problems = []
        if not await loop.run(1000, lambda codes: int(dut.u_logic.u_seq.state.value) == BAND):
            problems.append("band search not reached in 1000 cycles")
        await loop.run(20)
        began, last_ns, fell_ns, rose_ns = await ref_gap(loop, SEARCH_GAP_CYCLES, REF_RETURN_STEP_S)
        back = loop.cycle
        await loop.run(limit + HOLD_CYCLES, stop_after_lock(loop, HOLD_CYCLES))
        records = loop.arrays()
        gap, timing = judge_gap(records, began, SEARCH_GAP_CYCLES, last_ns, fell_ns, rose_ns, False)
        if first_true(records["lock"][:back]) is not None:
            gap.append("lock before REF came back")
        more, detail, _ = judge_lock(loop, records, target, back, limit)
        problems += gap + more
        report("ref_stopped_in_search_tt", not problems, "; ".join(problems) or
               f"REF stopped for 8 us 20 cycles into the band search: {timing}; back 3 ns late, then {detail}",
               loop)

    for case, body in (("ref_stopped_after_lock_tt", after_lock), ("ref_stopped_in_search_tt", in_search)):
        await guarded(case, body)


# cold lock with the tracking gear's beta at either end of the calibration's clamp, and at the low
# end with the calibration off, where beta stays there after lock

@cocotb.test(skip=GROUP != "main")
async def cold_beta_ends(dut):
    limit = round(COLD_LIMIT_S * model.F_REF)
    target = model.N_DIV * model.F_REF
    for corner in ("tt", "ss", "ff"):
        params = model.parameters(corner)
        for beta, calibrate in ((1638, True), (9830, True), (1638, False)):
            case = f"cold_beta{beta}_{corner}" + ("" if calibrate else "_nocal")

            async def body():
                loop = Loop(dut, params, seed=61, watch="BETA_USED")
                await start(loop, {"BETA_TRACK": beta}, calibrate=calibrate)
                await loop.run(limit + HOLD_CYCLES, stop_after_lock(loop, HOLD_CYCLES))
                records = loop.arrays()
                problems, detail, lock_at = judge_lock(loop, records, target, loop.release, limit)
                tracking = first_true(records["gear"] == 7, loop.release)
                start_beta = records["watched"][tracking + 1] if tracking is not None else math.nan
                if start_beta != beta:
                    problems.append(f"tracking gear started at beta {start_beta:.0f}, not {beta}")
                at_lock = records["watched"][lock_at] / 2 ** 14 if lock_at is not None else math.nan
                lock_us = (lock_at - loop.release) / model.F_REF * 1e6 if lock_at is not None else math.nan
                report(case, not problems, "; ".join(problems) or f"{detail}, beta {beta / 2 ** 14:.3f} LSB into tracking gear and {at_lock:.3f} LSB at lock",
                       loop, lock_us=lock_us)

            await guarded(case, body)


# end codes, both gears (review finding 5)

@cocotb.test(skip=GROUP != "main")
async def end_codes(dut):
    # Each run goes on into tracking gear, so a start in gear 0 or 3 covers the end code in both gears.
    params = model.parameters("tt")
    coarse, _ = params.tuning(4e9)
    for code in (2.0, 480.0, 510.95):
        for gear in (0, 3):
            case = f"end_code_{code:g}_from_gear{gear}_tt"

            async def body():
                target = params.band_hz[coarse] + params.kf_hz[coarse] * code
                f_ref = target / model.N_DIV
                loop = Loop(dut, params, seed=41, f_ref=f_ref, watch="BETA_USED")
                await start(loop, {"COARSE": coarse, "FINE": min(round(code), 511), "START_GEAR": gear},
                            preset=True)
                await loop.run(4000)
                records = loop.arrays()
                run = slice(first_true(records["div_rst"] == 0, loop.release), None)
                beta_track = float(np.max(records["watched"][run])) / 2 ** 14
                changes = np.concatenate([[False], np.diff(records["coarse"]) != 0])
                loaded = closed.near(changes | records["div_rst"].astype(bool), 2)[run]
                excess, at = closed.code_steps(records["fine"][run], records["gear"][run], beta_track, loaded)
                fine = records["fine"][run]
                jumps = np.abs(np.diff(fine))
                count, first_bad = false_locks(loop, records, target, loop.release)
                final = settled_frequency(loop, records)
                problems = []
                if excess > 0:
                    problems.append(f"fine code stepped {jumps[at - 1]:.0f} LSB at cycle {at} "
                                    f"({fine[at - 1]:.0f} to {fine[at]:.0f}) in gear {records['gear'][run][at]:.0f}")
                if count:
                    problems.append(f"false lock in {count} cycles from cycle {first_bad - loop.release}")
                if not records["lock"][-1] or abs(final - target) > FALSE_LOCK_HZ:
                    problems.append(f"not locked on the target at the end ({(final - target) / 1e6:+.2f} MHz)")
                largest = np.max(np.where(loaded[1:] | loaded[:-1], 0, jumps))
                report(case, not problems, "; ".join(problems) or
                       f"largest loop step {largest:.0f} LSB, {excess:+.1f} LSB from its bound, "
                       f"locked in band {int(records['coarse'][-1])} at {(final - target) / 1e3:+.0f} kHz", loop)

            await guarded(case, body)


# acquisition overshoot near a band edge (second review, case 2)

@cocotb.test(skip=GROUP != "main")
async def acquisition_overshoot(dut):
    for corner in ("tt", "ss", "ff"):
        params = model.parameters(corner)
        coarse, _ = params.tuning(4e9)
        for code in (500, 11):
            case = f"overshoot_fine{code}_{corner}"

            async def body():
                target = params.band_hz[coarse] + params.kf_hz[coarse] * code
                f_ref = target / model.N_DIV
                loop = Loop(dut, params, seed=51, f_ref=f_ref)
                await start(loop, {"COARSE": coarse, "FINE": 256, "START_GEAR": 0}, preset=True)
                await loop.run(4000, stop_after_lock(loop, 1024))
                records = loop.arrays()
                codes = records["coarse"].astype(int)
                fine = records["fine"].astype(int)
                problems = []
                running = first_true(records["div_rst"] == 0, loop.release)
                hops = np.flatnonzero(np.diff(codes[running:])) + running
                resolution = 2 * f_ref / 64
                for at in hops:
                    before, after = codes[at], codes[at + 1]
                    end = 511 if after > before else 0
                    past = (params.frequency(before, end) - target) * (1 if after > before else -1)
                    if past > resolution or after not in reachable_bands(params, target, margin_lsb=0):
                        problems.append(f"hop {before} to {after} at cycle {at - loop.release} although fine "
                                        f"{end} passes the target by {past / 1e6:.1f} MHz")
                more, detail, _ = judge_lock(loop, records, target, loop.release, 4000)
                problems += more
                saturated = int(np.count_nonzero((fine == 511) | (fine == 0)))
                report(case, not problems, "; ".join(problems) or
                       f"{len(hops)} hops, fine code at an end in {saturated} cycles, {detail}", loop)

            await guarded(case, body)
