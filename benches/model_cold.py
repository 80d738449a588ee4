"""Cold starts of the RTL closed around the model bench's fitted plant, in cocotb."""

import json
import math
import os

import cocotb
import numpy as np

from aitq import closed, model

LIMIT_US = 40.0
HOLD_CYCLES = 256
FALSE_LOCK_HZ = 2e6
FALSE_LOCK_S = 1e-9


def params_from_file(path):
    with open(path) as handle:
        return model.Params(**json.load(handle))


def judge(loop, records, target_hz):
    """Cycles from reset release to a lock that holds to the end of the run, and the cycles of false lock."""
    lock = records["lock"].astype(bool)
    start = loop.release
    frequency = np.array([loop.frequency(c, f) for c, f in zip(records["coarse"], records["fine"])])
    error = np.abs(np.nan_to_num(records["error_s"], nan=1.0))
    false = lock & ((np.abs(frequency - target_hz) > FALSE_LOCK_HZ) | (error > FALSE_LOCK_S))
    held = closed.first_true(~lock[::-1])
    if held is None or held == 0:
        return None, int(np.count_nonzero(false[start:]))
    return len(lock) - held - start, int(np.count_nonzero(false[start:]))


@cocotb.test()
async def cold_starts(dut):
    params = params_from_file(os.environ["AITQ_PARAMS"])
    results = os.environ["AITQ_RESULTS"]
    phases = int(os.environ.get("AITQ_PHASES", "4"))
    target = model.N_DIV * model.F_REF
    for phase in range(phases):
        # k/phases of a REF period, and a 2 GHz clock phase that moves by about a quarter each time
        start_error = phase * (1 / model.F_REF / phases + 125e-12)
        loop = closed.Loop(dut, params, seed=phase + 1, start_error_s=start_error, watch="STATUS")
        await loop.reset()
        await loop.write("CTRL", closed.ctrl_word())
        since = {"lock": None}

        def stop(codes):
            if codes["lock"]:
                since["lock"] = since["lock"] if since["lock"] is not None else loop.cycle
                return loop.cycle - since["lock"] >= HOLD_CYCLES
            since["lock"] = None
            return bool(codes["fail"])

        await loop.run(round(LIMIT_US * 1e-6 * model.F_REF), stop)
        records = loop.arrays()
        cycles, false = judge(loop, records, target)
        # Only make plots sets AITQ_TRACE, to draw a start from its cycle records. The bench leaves it unset.
        if os.environ.get("AITQ_TRACE"):
            np.savez(os.path.join(os.environ["AITQ_TRACE"], f"cold_phase{phase}.npz"), release=loop.release,
                     lock_cycles=np.nan if cycles is None else cycles, **records)
        lock_us = cycles / model.F_REF * 1e6 if cycles is not None else math.nan
        steps = {}
        if cycles is not None:
            try:
                ends = closed.start_steps(records["watched"], start=loop.release)
                steps = {step: end / model.F_REF * 1e6 for step, end in ends.items()}
            except ValueError as error:
                dut._log.warning(f"start phase {phase}: no step times, {error}")
        closed.record(results, case=f"cold_phase{phase}", passed=cycles is not None and not false,
                      detail=f"lock {lock_us:.2f} us, {false} cycles of false lock, "
                             f"band {int(records['coarse'][-1])} fine {int(records['fine'][-1])}",
                      lock_us=lock_us, false_lock=false, failed=bool(records["fail"][-1]), steps_us=steps,
                      hops=closed.state_entries(records["watched"], "HOP", loop.release),
                      searches=closed.state_entries(records["watched"], "BAND", loop.release))
