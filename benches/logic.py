#!/usr/bin/env python3
"""Logic bench: aitq_logic in Icarus closed around the phase-domain model, then the reset test."""

import argparse
import importlib.util
import os
import resource
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aitq import closed  # noqa: E402


def reset_test():
    spec = importlib.util.spec_from_file_location("logic_reset", ROOT / "benches/logic_reset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.main()


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", nargs="+", metavar="TEST",
                        help="run only these cocotb tests of the main group, and no reset test")
    args = parser.parse_args()

    scratch = os.environ.get("SIGNOFF_DIR")
    folder = Path(scratch) / "logic" if scratch else Path(tempfile.mkdtemp(prefix="logic_bench_"))
    started = time.monotonic()

    # cocotb's runner exits through SystemExit when the simulator is missing
    try:
        if args.cases:
            outcomes, crashed = closed.run(folder, groups=("main",), tests=args.cases)
        else:
            outcomes, crashed = closed.run(folder)
    except (Exception, SystemExit) as problem:  # noqa: BLE001
        print(f"logic bench could not run: {type(problem).__name__}: {problem}", file=sys.stderr)
        log = folder / "build.log"
        if log.exists():
            print(log.read_text()[-3000:], file=sys.stderr)
        return 1

    # The figures are read as "name = number", so case lines carry no equals sign.
    for outcome in outcomes:
        verdict = "pass" if outcome["passed"] else "FAIL"
        detail = str(outcome["detail"]).replace("=", ":")
        print(f"{verdict:4}  {outcome['case']}: {detail}")
    for name in crashed:
        print(f"FAIL  cocotb test {name} stopped before its cases finished (see {folder})")

    failures = sum(not outcome["passed"] for outcome in outcomes) + len(crashed)
    print(f"cases = {len(outcomes)}")
    print(f"failures = {failures}")

    status = 0 if args.cases else reset_test()
    print(f"bench time {time.monotonic() - started:.0f} s wall")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    if crashed or status != 0:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
