"""Block benches at the range crossings: runs them through signoff sim and writes doc/crossings.md."""

import argparse
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
LIMITS = "signoff/aitq.limits.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"
IQ_SAMPLES = 2

# Figures in the table, a bench at a time. Each is (figure, project check), where a project check is
# (lowest, highest) for a block that must simply work there, such as a divider that divides.
FIGURES = {
    "dco": [("fmin_ghz", None), ("fmax_ghz", None), ("overlap_min_mhz", None), ("fine_step_max_khz", None),
            ("fine_span_steps", None), ("vox_max_v", None), ("tail_code", None), ("f_4g_coarse", None),
            ("start_amp_v", None), ("loop_gain", None)],
    "iq": [("phase_err_deg", None), ("tank_err_deg", None), ("f_ghz", None), ("tank_amp_v", None)],
    "bbpd": [("decision_ps", None), ("window_ps", None), ("hysteresis_ps", None), ("slope_mv_per_ps", None),
             ("added_noise_est_fs", None), ("invalid_d40", (0, 0)), ("invalid_d50", (0, 0)),
             ("invalid_d60", (0, 0))],
    "div2_cml": [("ratio", (1.99, 2.01)), ("ratio_low", (1.99, 2.01)), ("ratio_high", (1.99, 2.01)),
                 ("ratio_big", (1.99, 2.01)), ("delay_ps", None), ("power_mw", None), ("swing_v", None)],
    "div16_tspc": [("div_ratio", (15.9, 16.1)), ("delay_ps", None), ("power_mw", None), ("fmax_ghz", None)],
}
BENCHES = ["dco", "iq", "bbpd", "div2_cml", "div16_tspc"]

COMMIT = re.compile(r"^# crossings: commit (.+)$", re.M)
TRAILER = re.compile(r"^# crossings: exit (-?\d+), ([0-9.]+) CPU-minutes$", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma [^)]*\))?$")
MISSED = re.compile(r"^row (\w+), missed\b(.*)$", re.M)


class CrossingError(RuntimeError):
    pass


def corners(config):
    """The corners that the crossings file adds, in its order."""
    data = tomllib.loads((ROOT / config).read_text())
    found = data.get("corner", [])
    if not found:
        raise CrossingError(f"{config} adds no [[corner]]")
    return found


def spec_rows(limits):
    """Each figure's specification rows as name, min, max and unit, stretch rows left out."""
    data = tomllib.loads((ROOT / limits).read_text())
    rows = {}
    for row in data.get("spec", []):
        if row.get("stretch"):
            continue
        bench, _, figure = row["figure"].partition(".")
        rows.setdefault((bench, figure), []).append(
            {"name": row["name"], "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", "")})
    return rows


def read_run(text, bench, corner):
    """What one signoff sim log says about a bench at a corner.

    The result holds ok, reason, figures (name to (low, high)), missed (row names), exit, cpu_min and commit.
    """
    result = {"ok": False, "reason": "", "figures": {}, "missed": [], "exit": None, "cpu_min": None,
              "commit": None}
    commit = COMMIT.search(text)
    if commit:
        result["commit"] = commit.group(1).strip()
    if not text.strip():
        result["reason"] = "no log of this run"
        return result
    trailer = TRAILER.search(text)
    if trailer is None:
        result["reason"] = "the run did not finish (no exit status in its log)"
        return result
    result["exit"] = int(trailer.group(1))
    result["cpu_min"] = float(trailer.group(2))

    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}\b[^:\n]*: (.*)$", re.M)
    lines = head.findall(text)
    if len(lines) != 1:
        first = next((line for line in text.splitlines() if line.strip() and not line.startswith("#")), "")
        result["reason"] = f"no line of figures for {bench} at {corner}" + (f" ({first.strip()[:160]})"
                                                                           if first else "")
        return result

    # A line that is not wholly name=value pairs is signoff's account of a failed run.
    items = [item.strip() for item in re.split(r",\s+(?=[A-Za-z_]\w*=)", lines[0].strip())]
    figures = {}
    for item in items:
        match = PAIR.match(item)
        if match is None:
            result["reason"] = lines[0].strip()[:300]
            return result
        low = float(match.group(2))
        high = float(match.group(3)) if match.group(3) else low
        figures[match.group(1)] = (low, high)
    result["figures"] = figures
    result["missed"] = [name for name, _ in MISSED.findall(text)]

    if result["exit"] != 0 and not result["missed"]:
        result["reason"] = f"signoff sim exited {result['exit']} with no row missed"
        return result
    result["ok"] = True
    return result


def check(value, bounds):
    low, high = bounds
    return low <= value[0] and value[1] <= high


def judge(bench, run, rows):
    """Cells of one table row and the list of what failed, for a bench at a corner."""
    cells, failures = [], []
    for figure, own in FIGURES[bench]:
        value = run["figures"].get(figure)
        if value is None:
            cells.append("–")
            if run["ok"]:
                failures.append(f"{figure} not printed")
            continue
        text = f"{value[0]:.4g}" if value[0] == value[1] else f"{value[0]:.4g} to {value[1]:.4g}"
        missed = [row["name"] for row in rows.get((bench, figure), []) if row["name"] in run["missed"]]
        if missed:
            text += f" ({', '.join(missed)} missed)"
            failures.append(f"{figure} misses {', '.join(missed)}")
        if own is not None and not check(value, own):
            text += " (out of range)"
            failures.append(f"{figure} out of range")
        cells.append(text)
    return cells, failures


def header(bench, rows):
    names = []
    for figure, own in FIGURES[bench]:
        limits = []
        for row in rows.get((bench, figure), []):
            if row["min"] is not None:
                limits.append(f"{row['name']} ≥ {row['min']:g}")
            if row["max"] is not None:
                limits.append(f"{row['name']} ≤ {row['max']:g}")
        if own is not None:
            limits.append(f"{own[0]:g}" if own[0] == own[1] else f"{own[0]:g} to {own[1]:g}")
        names.append(figure + (f" ({', '.join(limits)})" if limits else ""))
    return names


def status(run, failures):
    if not run["ok"]:
        return "failed: " + run["reason"].replace("|", "/")
    if failures:
        return "missed: " + "; ".join(failures)
    return "holds"


def commit_name():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError("no git commit to name the run by")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def table(runs, corner_list, rows, commit):
    """The whole of doc/crossings.md, from the runs that were read."""
    lines = [
        f"Generated by `make crossings` (`python3 -m aitq.crossings run`) from the logs in {OUT}. Edit "
        "aitq/crossings.py rather than this file.",
        "",
        "# Block benches at the range crossings",
        "",
        "Each block's shortest bench runs once on transistors (schematics, no layout) at the crossings that "
        f"the supply and temperature ranges allow. The figures below come from one run of `make crossings` on "
        f"commit {commit}, which CI does not run. A limit named after a row is the specification's, and the "
        "verdict on it is signoff's. A range with no row name is our own check that the block still works "
        "(a divider that divides, a detector that decides). A run that failed keeps signoff's reason.",
        "",
        "Slow devices run cold and fast devices run hot at the low supply. The passives are crossed against "
        "the devices too. We run ff_wcs cold, where the swing and with it the oxide voltage are highest, while "
        "the wcs capacitors pull the bands down. We run ss_bcs hot, where the tank loss is largest and the "
        "DCO is hardest to start, while the bcs capacitors push the bands up.",
        "",
        "| Corner | Process | Supply (V) | Temperature (°C) | res, cap, hbt |",
        "|---|---|---|---|---|",
    ]
    for corner in corner_list:
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{passives} |")
    lines += ["", f"The iq bench runs {IQ_SAMPLES} mismatch samples (one kicked toward the right sequence, one "
              "toward the wrong one) at the band and tail code that the dco bench chose at the same corner.", ""]

    for bench in BENCHES:
        names = header(bench, rows)
        lines += [f"## {bench}", "", "| Corner | " + " | ".join(names) + " | CPU-minutes | Result |",
                  "|---|" + "---|" * (len(names) + 2)]
        for corner in corner_list:
            run = runs[(bench, corner["name"])]
            cells, failures = judge(bench, run, rows)
            cpu = f"{run['cpu_min']:.1f}" if run["cpu_min"] is not None else "–"
            lines.append(f"| {corner['name']} | " + " | ".join(cells) + f" | {cpu} | {status(run, failures)} |")
        lines.append("")
    return "\n".join(lines)


def log_path(out, bench, corner):
    return ROOT / out / f"{bench}-{corner}.log"


def simulate(config, out, bench, corner, jobs, extra):
    """One signoff sim run, its output and a trailer with its exit status and CPU time kept in a log."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", f"{out}/{bench}-{corner}",
               "-j", str(jobs)] + extra
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output, code = done.stdout + done.stderr, done.returncode
    except OSError as error:
        output, code = f"{' '.join(command)}: {error}\n", 127
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    text = (f"# crossings: commit {commit_name()}\n# {' '.join(command)}\n{output}"
            f"# crossings: exit {code}, {cpu_min:.2f} CPU-minutes\n")
    path = log_path(out, bench, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{bench} at {corner}: exit {code}, {cpu_min:.1f} CPU-minutes", flush=True)
    return text


def iq_codes(dco_run):
    """The band and trim that the dco bench chose, as signoff sim parameters for the iq bench."""
    figures = dco_run["figures"]
    if "f_4g_coarse" not in figures or "tail_code" not in figures:
        return None
    return ["--at", f"iq_coarse={figures['f_4g_coarse'][0]:g}", "--at", f"iq_tail={figures['tail_code'][0]:g}"]


def run_all(config, out, jobs):
    for corner in corners(config):
        name = corner["name"]
        dco = read_run(simulate(config, out, "dco", name, jobs, []), "dco", name)
        codes = iq_codes(dco)
        if codes is None:
            path = log_path(out, "iq", name)
            path.write_text(f"# crossings: commit {commit_name()}\n"
                            f"iq {name}: not run, the dco bench chose no band and trim here\n"
                            "# crossings: exit 1, 0.00 CPU-minutes\n")
        else:
            simulate(config, out, "iq", name, jobs, codes + ["--samples", str(IQ_SAMPLES)])
        for bench in ("bbpd", "div2_cml", "div16_tspc"):
            simulate(config, out, bench, name, jobs, [])


def collect(config, out):
    corner_list = corners(config)
    runs = {}
    for bench in BENCHES:
        for corner in corner_list:
            path = log_path(out, bench, corner["name"])
            text = path.read_text() if path.exists() else ""
            runs[(bench, corner["name"])] = read_run(text, bench, corner["name"])
    return corner_list, runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "table"], help="run the benches, or only rewrite the table")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("--jobs", type=int, default=2, help="cores for one signoff sim")
    options = parser.parse_args(argv)

    if options.action == "run":
        run_all(options.config, options.out, options.jobs)
    corner_list, runs = collect(options.config, options.out)
    commits = sorted({run["commit"] for run in runs.values() if run["commit"]})
    text = table(runs, corner_list, spec_rows(LIMITS), " and ".join(commits) or "(none recorded)")
    (ROOT / options.doc).write_text(text)
    failed = sum(1 for run in runs.values() if not run["ok"])
    print(f"{options.doc}: {len(runs)} runs, {failed} failed to run", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
