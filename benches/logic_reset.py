#!/usr/bin/env python3
"""Icarus reset test of aitq_logic: counts output bits that are ever x or z from reset on."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["aitq_logic", "seq", "dlf", "dsm", "bwservo", "lockdet", "regs", "bandcnt"]
BENCH = ROOT / "tests/rtl/tb_reset.sv"


def run(sources, workdir):
    """Compile and run the reset bench, return the count of unknown output bits."""
    image = Path(workdir) / "tb_reset.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + compile_run.stderr)

    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    if sim.returncode != 0:
        raise RuntimeError("vvp failed:\n" + sim.stdout + sim.stderr)

    found = re.findall(r"^xz_bits (\d+)$", sim.stdout, re.M)
    if len(found) != 1:
        raise RuntimeError("no xz_bits line in the bench output:\n" + sim.stdout)
    for line in sim.stdout.splitlines():
        if line.startswith("unknown output bit"):
            print(line, file=sys.stderr)
    return int(found[0])


def main():
    sources = [BENCH] + [ROOT / "rtl" / f"{name}.sv" for name in RTL]
    scratch = os.environ.get("SIGNOFF_DIR")
    try:
        if scratch:
            Path(scratch).mkdir(parents=True, exist_ok=True)
            count = run(sources, scratch)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_reset_") as workdir:
                count = run(sources, workdir)
    except (RuntimeError, OSError) as problem:
        print(problem, file=sys.stderr)
        return 1
    print(f"reset_x_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
