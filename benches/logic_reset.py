#!/usr/bin/env python3
"""Reset test of aitq_logic in Icarus, on the RTL and on the Yosys gate netlist."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ["aitq_logic", "seq", "dlf", "dsm", "bwservo", "lockdet", "regs", "bandcnt"]]
BENCH = ROOT / "tests/rtl/tb_reset.sv"

# every state the test must pass through, as STATUS codes
STATES = {"BIAS": 1, "TRIM": 2, "SEQCHK": 3, "BAND": 4, "ACQ": 5, "GEAR": 7, "TRACK": 8, "HOLD": 9,
          "MANUAL": 10}


class BenchError(RuntimeError):
    pass


def need(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")


def synthesise(workdir):
    """Generic gate netlist of aitq_logic, written as plain Verilog."""
    netlist = Path(workdir) / "aitq_logic_gates.v"
    script = (f"read_slang {' '.join(map(str, RTL))} --top aitq_logic; synth -top aitq_logic; "
              f"write_verilog -noattr {netlist}")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=workdir)
    if run.returncode != 0 or not netlist.exists():
        raise BenchError("yosys failed:\n" + run.stdout[-3000:] + run.stderr)
    return netlist


def simulate(sources, workdir, label):
    """Compile and run the reset bench; return the count of output bits that were ever unknown."""
    image = Path(workdir) / f"tb_reset_{label}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on the {label}:\n" + built.stderr)
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir, timeout=900)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on the {label}:\n" + ran.stdout[-3000:] + ran.stderr)
    return parse(ran.stdout, label)


def parse(output, label):
    counts = re.findall(r"^xz_bits (\d+)$", output, re.M)
    seen = re.findall(r"^lock_seen (\d)$", output, re.M)
    flagged = re.findall(r"^ref_gap_flagged (\d)$", output, re.M)
    if len(counts) != 1 or len(seen) != 1 or len(flagged) != 1:
        raise BenchError(f"the {label} run printed no result:\n" + output[-3000:])
    visited = {int(code) for code in re.findall(r"^state (\d+) visited$", output, re.M)}
    missed = [name for name, code in STATES.items() if code not in visited]
    if missed:
        raise BenchError(f"the {label} run never reached {', '.join(missed)}")
    if seen[0] != "1":
        raise BenchError(f"the {label} run never reached lock")
    if flagged[0] != "1":
        raise BenchError(f"the {label} run did not clear lock and set lol while REF was missing")
    for line in output.splitlines():
        if line.startswith("unknown output bit"):
            print(f"{label}: {line}", file=sys.stderr)
    return int(counts[0])


def main():
    try:
        need("iverilog", "vvp", "yosys")
        scratch = os.environ.get("SIGNOFF_DIR")
        with tempfile.TemporaryDirectory(prefix="logic_reset_", dir=scratch) as workdir:
            rtl = simulate([BENCH, *RTL], workdir, "rtl")
            gates = simulate([BENCH, synthesise(workdir)], workdir, "netlist")
    except (BenchError, OSError, subprocess.TimeoutExpired) as problem:
        print(problem, file=sys.stderr)
        return 1
    print(f"reset_x_outputs_rtl = {rtl}")
    print(f"reset_x_outputs_netlist = {gates}")
    print(f"reset_x_outputs = {rtl + gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
