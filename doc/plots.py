#!/usr/bin/env python3
"""Plots of the bench runs in doc/, drawn by make plots from the run folders under BUILD."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from aitq import measure, sim  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE_IN = (8.0, 5.0)
DPI = 100

# bench codes and runs
COARSE_CODES = range(32)
FINE_TOP = 511
FINE_STEPS = (0, 1, 255, 256, 510, 511)
FINE_TAIL_CODE = 8
FINE_TOP_BAND = 31
REF_PERIOD_S = 8e-9

# loop bench wrdata signals
# The check pair writes refin, ph0, i_p and i_n, then the fine bits from f8 down to f0; the supply
# currents are in the power run alone.
CHECK_FINE_FROM = 4
CHECK_SIGNALS = CHECK_FINE_FROM + 9
SETTLE_SIGNALS = 4

# Draw a fine code only once it has held this long. The bit lines pass through other codes while they
# change, for up to 0.54 ns at ss.
CODE_HOLD_S = 0.6e-9


class InputError(Exception):
    """An input that the plot needs is missing or does not hold what the bench writes."""


class Runs:
    """The run folders of one build folder, with checks that name what is missing."""

    def __init__(self, build):
        self.build = Path(build)
        self.spec = self.build / "signoff" / "aitq" / "spec"

    def folder(self, bench, corner):
        path = self.spec / bench / corner
        if not path.is_dir():
            raise InputError(f"no {bench} run at {corner}: {path} is missing. Run `signoff run signoff/aitq.toml` "
                             f"(make test) or `signoff sim signoff/aitq.toml {bench} --corner {corner}`, or point "
                             "BUILD at a build folder that holds it")
        return path

    def file(self, bench, corner, *parts):
        path = self.folder(bench, corner).joinpath(*parts)
        if not path.is_file():
            raise InputError(f"the {bench} run at {corner} lacks {path}: the bench failed or stopped early, or an "
                             "older bench wrote it")
        return path

    def figures(self, bench, corner):
        """The figures that a command bench printed, from its command.log."""
        return sim.measures(self.file(bench, corner, "command.log").read_text())

    def figure(self, bench, corner, name):
        values = self.figures(bench, corner)
        if name not in values:
            raise InputError(f"the {bench} run at {corner} printed no {name} (see "
                             f"{self.folder(bench, corner) / 'command.log'}): the bench failed or stopped early")
        return values[name]

    def measures(self, bench, corner, run):
        """The measures of one ngspice run of a bench."""
        try:
            return sim.measures(self.file(bench, corner, run, f"{run}.log").read_text())
        except sim.SimError as error:
            raise InputError(f"the {bench} run at {corner}, {run}: {error}") from error

    def wrdata(self, bench, corner, run, signals):
        """A run's wrdata columns as a time vector and one array a signal."""
        path = self.file(bench, corner, run, f"{run}.txt")
        data = np.fromfile(path, sep=" ")
        if data.size == 0 or data.size % (2 * signals):
            raise InputError(f"{path} holds {data.size} numbers, not rows of {2 * signals} columns")
        data = data.reshape(-1, 2 * signals)
        return data[:, 0], [data[:, 2 * k + 1] for k in range(signals)]

    def source(self):
        """The run's commit where BUILD is the build folder of a git clone, for the caption."""
        top = self.build.resolve().parent
        try:
            done = subprocess.run(["git", "-C", str(top), "rev-parse", "--short", "HEAD"], capture_output=True,
                                  text=True, timeout=10)
        except (OSError, subprocess.TimeoutExpired):
            return None
        return done.stdout.strip() if done.returncode == 0 and (top / "Makefile").exists() else None


FOREIGN_RUN = "so the run folder does not hold the run that printed the figures"


def agree(what, printed, read, tolerance, why=FOREIGN_RUN):
    """A figure that the bench printed against this script's reading of the same run."""
    if not abs(printed - read) <= tolerance:
        raise InputError(f"{what}: the bench printed {printed:.6g}, its run reads {read:.6g}, {why}")


def vdd(corner):
    import tomllib

    with open(ROOT / "signoff" / "aitq.limits.toml", "rb") as handle:
        corners = {row["name"]: row for row in tomllib.load(handle)["corner"]}
    return float(corners[corner]["vdd"])


def figure_with(rows, columns, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)
    return figure, axes


def finish(figure, target, runs, label, inputs):
    """Caption line with the generator and the run, then save at 800 x 500 px."""
    commit = runs.source()
    run = label or (f"signoff run at {commit}" if commit else str(runs.build))
    figure.text(0.01, 0.005, f"generated by doc/plots.py (make plots) from {inputs}, {run}", ha="left",
                va="bottom", fontsize=6, color="0.35")
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# tuning curves


def dco_tuning(runs, corner):
    """Coarse bands at fine 0 and 511 and the fine run's band, from the dco bench's ngspice logs."""
    values = runs.measures("dco", corner, "coarse0")
    values.update(runs.measures("dco", corner, "coarse1"))
    try:
        low = np.array([values[f"c{code}lo_hz"] for code in COARSE_CODES])
        high = np.array([values[f"c{code}hi_hz"] for code in COARSE_CODES])
    except KeyError as error:
        raise InputError(f"the dco run at {corner} lacks the coarse measure {error}") from error
    agree(f"dco fmin_ghz at {corner}", runs.figure("dco", corner, "fmin_ghz"), low.min() / 1e9, 1e-5)
    agree(f"dco fmax_ghz at {corner}", runs.figure("dco", corner, "fmax_ghz"), high.max() / 1e9, 1e-5)
    # the bench measures its fine steps in the band above its largest coarse step
    steps = np.maximum(np.diff(low), np.diff(high))
    band = int(np.argmax(steps)) + 1
    fine = runs.measures("dco", corner, "fine")
    try:
        hertz = np.array([fine[f"f{code}_hz"] for code in FINE_STEPS])
    except KeyError as error:
        raise InputError(f"the dco run at {corner} lacks the fine measure {error}") from error
    return low, high, band, hertz, int(runs.figure("dco", corner, "tail_code"))


def fine_tuning(runs, corner):
    """Fine codes in the top band and the band for 4.000 GHz, from the fine bench's ngspice logs."""
    band = int(runs.figure("fine", corner, "f_4g_coarse"))
    found = {}
    for name, run in ((FINE_TOP_BAND, "top"), (band, f"band{band}")):
        values = runs.measures("fine", corner, run)
        try:
            found[name] = np.array([values[f"f{code}_hz"] for code in FINE_STEPS])
        except KeyError as error:
            raise InputError(f"the fine run at {corner} lacks the measure {error} in {run}") from error
    mean = (found[band][-1] - found[band][0]) / FINE_TOP
    agree(f"fine kf_4g_khz at {corner}", runs.figure("fine", corner, "kf_4g_khz"), mean / 1e3, 0.01)
    return band, found


def plot_tuning(runs, target, label):
    dco = {corner: dco_tuning(runs, corner) for corner in CORNERS}
    fine = {corner: fine_tuning(runs, corner) for corner in CORNERS}

    figure, (left, right) = figure_with(1, 2, gridspec_kw={"width_ratios": [1.25, 1]})
    codes = np.array(COARSE_CODES)
    for index, corner in enumerate(CORNERS):
        low, high, _, _, tail = dco[corner]
        x = codes + (index - 1) * 0.25
        colour = COLOURS[corner]
        left.vlines(x, low / 1e9, high / 1e9, color=colour, linewidth=2.0,
                    label=f"{corner}, tail code {tail}")
        left.plot(x, low / 1e9, "_", color=colour, markersize=4)
        left.plot(x, high / 1e9, "_", color=colour, markersize=4)
    left.axhline(4.0, color="0.3", linestyle=":", linewidth=1)
    left.text(0.3, 4.005, "4.000 GHz", fontsize=7, color="0.3")
    left.set_xlabel("coarse code")
    left.set_ylabel("DCO frequency (GHz)")
    left.set_xlim(-1, 32)
    left.set_xticks(range(0, 32, 4))
    left.set_title("every band, bar from fine 0 to fine 511 (dco bench)", fontsize=8)
    left.legend(fontsize=7, loc="upper left")
    left.grid(True, color="0.88", linewidth=0.5)

    styles = {"top": ("-", "o"), "4g": ("--", "s"), "dco": (":", "^")}
    corners = []
    for corner in CORNERS:
        colour = COLOURS[corner]
        _, _, dco_band, dco_hertz, _ = dco[corner]
        band, found = fine[corner]
        for key, hertz in (("top", found[FINE_TOP_BAND]), ("4g", found[band]), ("dco", dco_hertz)):
            line, marker = styles[key]
            right.plot(FINE_STEPS, (hertz - hertz[0]) / 1e6, linestyle=line, marker=marker, markersize=3,
                       color=colour, linewidth=1)
        corners.append((plt.Line2D([], [], color=colour, linewidth=2),
                        f"{corner}: bands {FINE_TOP_BAND}, {band} and {dco_band}"))
    for key, text in (("top", f"fine bench, band {FINE_TOP_BAND}"), ("4g", "fine bench, band for 4.000 GHz"),
                      ("dco", "dco bench, band above its largest coarse step")):
        line, marker = styles[key]
        right.plot([], [], linestyle=line, marker=marker, markersize=3, color="0.3", label=text)
    right.set_xlabel("fine code")
    right.set_ylabel("f - f(fine 0) (MHz)")
    right.set_xticks([0, 128, 256, 384, 511])
    right.set_title("fine codes 0, 1, 255, 256, 510 and 511 as measured", fontsize=8)
    right.add_artist(right.legend(fontsize=6, loc="upper left"))
    right.legend(*zip(*corners), fontsize=6, loc="lower right", title_fontsize=6,
                 title=f"fine bench at tail code {FINE_TAIL_CODE}, dco bench at its trim")
    for axes in (left, right):
        axes.tick_params(labelsize=7)
        axes.xaxis.label.set_size(8)
        axes.yaxis.label.set_size(8)
    right.grid(True, color="0.88", linewidth=0.5)

    figure.suptitle("DCO tuning at tt, ss and ff: transistors with the coarse banks as extracted "
                    "(dco and fine benches)", fontsize=9)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, target, runs, label, "dco/*/{coarse0,coarse1,fine} and fine/*/{top,band*}")


# model cold start


def cold_starts(runs, corner, scratch):
    """The model bench's cold starts, rerun from its params.json with their cycle records written out."""
    params_file = runs.file("model", corner, "cold", "params.json")
    log = runs.file("model", corner, "command.log").read_text()
    printed = {int(phase): float(us) for phase, us in re.findall(r"(?m)^cold_phase(\d+): lock ([0-9.]+) us", log)}
    if not printed:
        raise InputError(f"the model run at {corner} printed no cold_phaseN lock times (see {params_file.parent.parent}"
                         "/command.log): its cold starts failed or did not run")
    from benches.model import logic_run

    folder = (Path(scratch) / f"cold_{corner}").resolve()
    if folder.is_relative_to(runs.build.resolve() / "signoff"):
        raise InputError(f"the scratch folder {folder} lies inside the run folders, which are only read")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("cold_phase*.npz"):
        old.unlink()
    outcomes = logic_run(folder, "model_cold", {"AITQ_PARAMS": str(params_file), "AITQ_PHASES": str(len(printed)),
                                                "AITQ_TRACE": str(folder)}, closed_loop=True)
    reran = {int(outcome["case"].removeprefix("cold_phase")): outcome["lock_us"] for outcome in outcomes}
    for phase, lock_us in printed.items():
        agree(f"cold_phase{phase} lock time (us) at {corner}", lock_us, reran.get(phase, np.nan), 0.006,
              "so this tree's RTL or model is not the one that the model bench ran")
    worst = max(printed, key=printed.get)
    with np.load(folder / f"cold_phase{worst}.npz") as data:
        records = {name: data[name] for name in data.files}
    return worst, printed[worst], len(printed), records


def events(records, release):
    """Cycles at which the sequencer's steps begin, for the markers."""
    def first(flags, after=0):
        hits = np.flatnonzero(flags[after:])
        return after + int(hits[0]) if hits.size else None

    tail, coarse, gear = records["tail"], records["coarse"], records["gear"]
    found = [("bias on", first(records["bias_en"] > 0))]
    found.append(("trim", first(tail != tail[release])))
    trimmed = np.flatnonzero(np.diff(tail))
    found.append(("band search", first(coarse != coarse[release], int(trimmed[-1]) + 1 if trimmed.size else 0)))
    restart = np.flatnonzero((np.diff(records["div_rst"]) > 0))
    found.append(("divider restart", int(restart[-1]) + 1 if restart.size else None))
    found.append(("gears", first(gear == 1)))
    found.append(("tracking", first(records["track"] > 0)))
    return [(name, cycle) for name, cycle in found if cycle is not None]


def plot_cold(runs, target, label, corner, scratch):
    from aitq import model

    phase, lock_us, starts, records = cold_starts(runs, corner, scratch)
    release = int(records["release"])
    cycles = np.arange(len(records["coarse"]))
    t_us = (cycles - release) / model.F_REF * 1e6

    figure, (codes, fine, error) = figure_with(3, 1, sharex=True, gridspec_kw={"height_ratios": [1.1, 1, 1]})
    for name, colour in (("coarse", "tab:purple"), ("tail", "tab:orange"), ("gear", "tab:gray")):
        codes.step(t_us, records[name], where="post", color=colour, linewidth=1.2,
                   label="gear (7: tracking)" if name == "gear" else name)
    codes.set_ylabel("code", fontsize=8)
    codes.legend(fontsize=6, loc="center right", ncol=3)
    fine.step(t_us, records["fine"], where="post", color="tab:blue", linewidth=0.8)
    fine.set_ylabel("fine code", fontsize=8)
    fine.set_ylim(-20, 531)
    seconds = records["error_s"]
    error.plot(t_us, seconds * 1e12, color="tab:red", linewidth=0.6)
    error.set_yscale("symlog", linthresh=1.0)
    error.set_ylabel("phase error (ps)", fontsize=8)
    error.set_xlabel(f"time from reset release (us), REF cycles of {1e9 / model.F_REF:.0f} ns", fontsize=8)

    locked = release + int(records["lock_cycles"])
    for axes in (codes, fine, error):
        axes.axvspan(t_us[locked], t_us[-1], color="tab:green", alpha=0.12, linewidth=0)
        for _, cycle in events(records, release):
            axes.axvline(t_us[cycle], color="0.55", linestyle=":", linewidth=0.8)
        axes.grid(True, axis="y", color="0.9", linewidth=0.5)
        axes.tick_params(labelsize=7)
    error.set_xlim(t_us[0], t_us[-1])
    for name, cycle in events(records, release):
        codes.text(t_us[cycle], 1.02, name, transform=codes.get_xaxis_transform(), fontsize=6, ha="left",
                   va="bottom", color="0.3")
    codes.text(t_us[locked], 1.02, f"lock at {lock_us:.2f} us", transform=codes.get_xaxis_transform(), fontsize=6,
               ha="left", va="bottom", color="tab:green")

    figure.suptitle(f"Cold start at {corner}, model: the RTL in Icarus around the phase-domain model fitted by the "
                    f"model bench\nstart phase {phase}, the slowest of its {starts} (cold_lock)", fontsize=9)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, target, runs, label, f"spec/model/{corner}/cold/params.json, rerun in Icarus")


# loop bench


def check_pair(runs, corner):
    """The transistor check pair: settled fine code against time and the phase error at each REF edge."""
    volts = vdd(corner)
    aperture = runs.figure("loop", corner, "aperture_ps") * 1e-12
    preset = int(runs.figure("loop", corner, "preset_fine"))
    found = {}
    for key in ("late", "early"):
        t, signals = runs.wrdata("loop", corner, f"check_{key}", CHECK_SIGNALS)
        ref_at = measure.crossings(t, signals[0], volts / 2, "rise")[1:]
        div_at = measure.crossings(t, signals[1], volts / 2, "rise")
        offsets, _ = measure.nearest_offsets(ref_at, div_at, REF_PERIOD_S / 4)
        errors = offsets - aperture
        agree(f"loop check_error_{key}_ps at {corner}", runs.figure("loop", corner, f"check_error_{key}_ps"),
              errors[0] * 1e12, 0.006)
        bits = np.array(signals[CHECK_FINE_FROM:]) > volts / 2
        code = (1 << np.arange(bits.shape[0] - 1, -1, -1)) @ bits
        found[key] = (t, held_codes(t, code) - preset, ref_at, errors)
    return found, preset


def held_codes(t, code):
    """The code with every value that held for less than CODE_HOLD_S replaced by the one before it."""
    code = code.astype(float)
    changes = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate(([0], changes))
    ends = np.concatenate((changes, [len(code)]))
    held = code.copy()
    last = code[0]
    for start, end in zip(starts, ends):
        lasting = t[min(end, len(t) - 1)] - t[start]
        if lasting >= CODE_HOLD_S or end == len(code):
            last = code[start]
        held[start:end] = last
    return held


def settling(runs, corner):
    """The behavioural settling run: phase error at each REF edge and the lock time."""
    volts = vdd(corner)
    aperture = runs.figure("loop", corner, "aperture_ps") * 1e-12
    t, (ref, div, lock, _) = runs.wrdata("loop", corner, "settle", SETTLE_SIGNALS)
    ref_times, offsets = measure.edge_offsets(t, ref, div, volts / 2)
    ref_times, errors = ref_times[1:], offsets[1:] - aperture
    agree(f"loop initial_error_ps at {corner}", runs.figure("loop", corner, "initial_error_ps"), errors[0] * 1e12,
          0.006)
    locked_at = measure.lock_time(t, lock, volts / 2)
    lock_s = None if locked_at is None else locked_at - ref_times[0]
    figures = runs.figures("loop", corner)
    if lock_s is not None and "lock_ns" in figures:
        agree(f"loop lock_ns at {corner}", figures["lock_ns"], lock_s * 1e9, 0.06)
    return ref_times - ref_times[0], errors, lock_s


def plot_loop(runs, target, label, corner):
    pair, preset = check_pair(runs, corner)
    settle = {name: settling(runs, name) for name in CORNERS}

    figure = plt.figure(figsize=SIZE_IN, dpi=DPI)
    grid = figure.add_gridspec(2, 2, width_ratios=[1, 1.15])
    codes = figure.add_subplot(grid[0, 0])
    errors_at = figure.add_subplot(grid[1, 0], sharex=codes)
    right = figure.add_subplot(grid[:, 1])

    first = pair["late"][2][0]
    for key, colour, marker, width in (("late", "tab:blue", "o", 2.2), ("early", "tab:orange", "s", 1.1)):
        t, code, ref_at, errors = pair[key]
        codes.plot((t - first) * 1e9, code, color=colour, linewidth=width, label=f"REF {key}")
        errors_at.plot((ref_at - first) * 1e9, errors * 1e12, marker=marker, color=colour, markersize=4,
                       linewidth=0.8, label=f"REF {key}")
    for axes in (codes, errors_at):
        for edge in pair["late"][2]:
            axes.axvline((edge - first) * 1e9, color="0.6", linestyle=":", linewidth=0.8)
        axes.grid(True, axis="y", color="0.9", linewidth=0.5)
        axes.tick_params(labelsize=7)
    errors_at.axhline(0, color="0.3", linewidth=0.6)
    codes.set_ylabel(f"fine code - {preset}", fontsize=8)
    codes.set_title(f"check pair at {corner}, gear 1: transistors,\ncoarse banks extracted", fontsize=8)
    codes.legend(fontsize=6, loc="lower left")
    codes.tick_params(labelbottom=False)
    errors_at.set_ylabel("phase error (ps)", fontsize=8)
    errors_at.set_xlabel("time from the first sampling REF edge (ns)", fontsize=8)

    for name in CORNERS:
        times, errors, lock_s = settle[name]
        colour = COLOURS[name]
        text = f"{name}, lock at {lock_s * 1e6:.2f} us" if lock_s is not None else f"{name}, no lock"
        right.plot(times * 1e6, errors * 1e12, color=colour, linewidth=0.8, label=text)
        if lock_s is not None:
            right.axvline(lock_s * 1e6, color=colour, linestyle="--", linewidth=0.8)
    right.set_xlabel("time from the first sampling REF edge (us)", fontsize=8)
    right.set_ylabel("phase error at each REF edge (ps)", fontsize=8)
    right.set_title("settling run from a 25 ps step (DIV early), gears 3 down:\n"
                    "behavioural DCO fitted at the corner, transistor detector", fontsize=8)
    right.legend(fontsize=6, loc="lower right")
    right.grid(True, color="0.9", linewidth=0.5)
    right.tick_params(labelsize=7)

    figure.suptitle("Loop bench. Phase error: DIV edge at the detector less REF at its buffer's input, less the "
                    "detector's decision point (aperture_ps)", fontsize=8)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, target, runs, label, f"loop/{corner}/{{check_late,check_early}} and loop/*/settle")


# phase noise


def plot_noise(runs, target, label, corner):
    import importlib.util

    source = runs.file("model", corner, "phase_noise.csv")
    spec = importlib.util.spec_from_file_location("phase_noise", Path(__file__).with_name("phase_noise.py"))
    drawing = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(drawing)
    commit = runs.source()
    run = label or (f"signoff run at {commit}" if commit else str(runs.build))
    drawing.main(source, target, f"the model bench's phase_noise.csv at {corner} (transistors, coarse banks "
                                 f"extracted), {run}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plot", choices=("tuning", "cold", "loop", "noise"))
    parser.add_argument("--build", required=True, help="build folder that holds signoff/aitq/spec/")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--scratch", default=str(ROOT / "build" / "plots"),
                        help="folder for the cold starts' rerun (never inside BUILD)")
    parser.add_argument("--corner", default="tt", choices=CORNERS,
                        help="corner of the cold start, the check pair and the phase noise")
    parser.add_argument("--label", default=None, help="run named in the caption line (default: BUILD's commit)")
    args = parser.parse_args(argv)
    runs = Runs(args.build)
    if not runs.spec.is_dir():
        print(f"doc/plots.py {args.plot}: {runs.spec} is missing. Run make test (or signoff sim on the benches) "
              "first, or point BUILD at a build folder that holds signoff/aitq/spec/", file=sys.stderr)
        return 2
    try:
        if args.plot == "tuning":
            plot_tuning(runs, args.out, args.label)
        elif args.plot == "cold":
            plot_cold(runs, args.out, args.label, args.corner, args.scratch)
        elif args.plot == "loop":
            plot_loop(runs, args.out, args.label, args.corner)
        else:
            plot_noise(runs, args.out, args.label, args.corner)
    except (InputError, measure.MeasureError, sim.SimError) as error:
        print(f"doc/plots.py {args.plot}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
