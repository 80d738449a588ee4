#!/usr/bin/env python3
"""Sequence check bench: qlag with Q lagging and leading I, on the pll's clock side at the tanks' swing."""

import os
import sys

from aitq import sequence, sim


def cpu_seconds():
    now = os.times()
    return now.user + now.system + now.children_user + now.children_system


def main():
    before = cpu_seconds()
    corner = sim.Corner()
    found = sequence.run(corner)
    for reading in found:
        print(f"{sequence.case_name(reading['lag_deg'])}_v = {reading['level_v']:.4f}")
    print(f"misreads = {sum(reading['margin_v'] <= 0 for reading in found)}")
    print(f"sequence_margin_v = {min(reading['margin_v'] for reading in found):.4f}")
    print(f"cpu_min = {(cpu_seconds() - before) / 60:.3f}")
    print(f"# corner {corner.name}: qlag read over the last {sequence.READ_CYCLES} of each case's cycles, "
          f"{sequence.STEPS_PER_CYCLE} steps a cycle", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as error:
        print(f"qlag bench failed: {error}", file=sys.stderr)
        sys.exit(1)
