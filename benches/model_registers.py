"""REF edges from the edge that takes the detector's sign to the fine code's change, counted on the RTL."""

import json
import os

import cocotb
from cocotb.triggers import Timer

from aitq import closed

HALF_NS = 4
# The sequencer leaves its bias wait (125 cycles from reset) before the loop runs.
START = {"COARSE": 16, "FINE": 256, "START_GEAR": 1, "GEAR_DWELL": 0xFFFF, "TRACK_TIMEOUT": 0xFFFF}
FLIP_CYCLE = 192
CYCLES = 208


async def edge(dut, early, write=None):
    """One REF cycle: inputs set while the clock is low, the fine code read after the rising edge."""
    dut.early.value = early
    if write is not None:
        name, value = write
        dut.we.value = 1
        dut.addr.value = closed.REGISTERS[name]
        dut.wdata.value = value
    await Timer(HALF_NS, "ns")
    dut.clk.value = 1
    await Timer(HALF_NS, "ns")
    dut.we.value = 0
    fine = int(dut.fine.value)
    dut.clk.value = 0
    return fine


async def fine_codes(dut, flip_at):
    """Fine codes after each edge for a sign that alternates, inverted from edge flip_at on."""
    dut.clk.value = 0
    dut.rst_n.value = 0
    for name in ("qlag", "ahi_i", "ahi_q", "ph", "we", "addr", "wdata", "early"):
        getattr(dut, name).value = 1 if name == "qlag" else 0
    await Timer(1, "ns")
    for _ in range(2):
        await edge(dut, 0)
    dut.rst_n.value = 1

    # writes in the first two cycles after release are lost
    for _ in range(2):
        await edge(dut, 0)
    for write in list(START.items()) + [("CTRL", closed.ctrl_word(preset=True, calibrate=False))]:
        await edge(dut, 0, write)

    codes = []
    for cycle in range(CYCLES):
        early = cycle % 2
        if flip_at is not None and cycle >= flip_at:
            early ^= 1
        codes.append(await edge(dut, early))
    return codes


@cocotb.test()
async def register_cycles(dut):
    held = await fine_codes(dut, None)
    flipped = await fine_codes(dut, FLIP_CYCLE)
    moving = len(set(held[FLIP_CYCLE // 2:FLIP_CYCLE])) > 1
    differs = [cycle for cycle in range(CYCLES) if held[cycle] != flipped[cycle]]
    passed = moving and bool(differs) and differs[0] >= FLIP_CYCLE
    edges = differs[0] - FLIP_CYCLE + 1 if passed else None
    detail = (f"fine codes {held[FLIP_CYCLE - 2:FLIP_CYCLE + 4]} and {flipped[FLIP_CYCLE - 2:FLIP_CYCLE + 4]} "
              f"about the edge that takes the inverted sign")
    with open(os.environ["AITQ_RESULTS"], "a") as handle:
        handle.write(json.dumps({"case": "register_cycles", "passed": passed, "detail": detail,
                                 "edges": edges}) + "\n")
    assert passed, detail
