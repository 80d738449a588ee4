#!/usr/bin/env python3
"""Coarse bank bench: capacitance of each tank node at 4 GHz over every coarse code."""

import math
import resource
import sys

from aitq import sim
from aitq.codes import bits

F_TANK = 4.0e9
CODES = range(32)
NODES = ("i_p", "i_n", "q_p", "q_n")
MIRRORS = (("i_p", "q_p"), ("i_n", "q_n"))

# The tanks rest near 0.45 V under the top-biased cores (iq bench at tt).
TANK_COMMON_V = 0.45


def testbench(vdd):
    lines = [f"vvdd vdd 0 {vdd:g}"]
    lines += [f"vc{k} c{k} 0 0" for k in range(5)]
    lines += [f"v{node} {node} 0 dc {TANK_COMMON_V} ac 0" for node in NODES]
    lines.append("xdut " + " ".join(NODES) + " c4 c3 c2 c1 c0 vdd 0 cbank")
    return "\n".join(lines)


def control(vdd):
    """One AC point a node and code, each node driven alone with the others held, so the current
    into it over its voltage is its capacitance to every other net."""
    omega = 2 * math.pi * F_TANK
    lines = [".control"]
    for code in CODES:
        lines += [f"alter vc{k} dc = {vdd * bit:g}" for k, bit in enumerate(bits(code, 5))]
        for node in NODES:
            lines += [f"alter @v{node}[acmag] = 1", f"ac lin 1 {F_TANK:g} {F_TANK:g}",
                      f"let c_{node}_{code} = -imag(i(v{node})) / {omega:.6e} * 1e15",
                      f"print c_{node}_{code}", f"alter @v{node}[acmag] = 0", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def node_capacitances(values):
    """Capacitance in fF a node and code, from the printed values. A missing one raises."""
    table = {}
    for node in NODES:
        for code in CODES:
            name = f"c_{node}_{code}"
            if name not in values:
                raise sim.SimError(f"{name} was not printed")
            table[node, code] = values[name]
    return table


def largest_mirror_difference(table):
    """The largest difference between an I-tank node and the Q-tank node that mirrors it, with
    the code and pair where it falls."""
    worst = max(((abs(table[i, code] - table[q, code]), code, i, q)
                 for i, q in MIRRORS for code in CODES), key=lambda item: item[0])
    return worst


def main():
    corner = sim.Corner()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    body = testbench(corner.vdd) + "\n" + control(corner.vdd)
    log = corner.run("cbank", corner.deck(f"cbank {corner.name}", body, stdcells=True))
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before

    table = node_capacitances(sim.measures(log))
    difference, code, i, q = largest_mirror_difference(table)
    print(f"iq_mismatch_af = {difference * 1e3:.1f}")
    for node in NODES:
        print(f"c_{node}_code0_ff = {table[node, 0]:.2f}")
        print(f"c_{node}_code31_ff = {table[node, 31]:.2f}")
    print(f"cpu_min = {cpu_seconds / 60:.3f}")
    print(f"# corner {corner.name}: worst pair {i}/{q} at code {code}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sim.SimError as error:
        print(f"cbank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
