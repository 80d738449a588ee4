"""The sequence detector's qlag as the pll wires it, its tanks driven from sources at their own swing."""

import math

import numpy as np

from aitq import codes, sim

F_CLOCK = 4.0e9

# Q's lag behind I in degrees, and the level that qlag must then read. Each case flips the expected
# level of the one before it, so a detector that holds its state reads wrong in every other case.
# Lags of 60 and 120 degrees keep the decision 30 degrees clear of Q's edges either side.
CASES = ((90, 1), (-90, 0), (60, 1), (-60, 0), (120, 1), (-120, 0))
LAGGING = ((90, 1),)

# Each case is reached by a ramp and then held, the lag moving the short way round. The lengths date
# from a deck that also held the clock buffers, whose self-bias a phase step upset for nanoseconds.
SETTLE_CYCLES = 24
RAMP_CYCLES = 4
CASE_CYCLES = 6
READ_CYCLES = 2
STEPS_PER_CYCLE = 40

# What the detector deck keeps of the pll: the sequence detector and its mirror on the tank nodes, the
# kit buffer that drives their enable, and the wire loads.
KEEP_CELLS = {"seqdet", "cparasitic"}
KEEP_NAMES = {"xden"}
TANK_NODES = ("i_p", "i_n", "q_p", "q_n")
SOURCE_LENGTH_UM = 0.4


def detector_side():
    """The pll as subcircuit detector_side, with every instance but the sequence detectors' left out."""
    instances = sim.pll_instances()
    if not any(cell == "seqdet" for _, cell in instances):
        raise sim.SimError("pll.spice holds no seqdet instance")
    names = {name for name, cell in instances if cell not in KEEP_CELLS and name not in KEEP_NAMES}
    return sim.derived_pll("detector_side", set(), names)


def schedule(cases):
    """Start and end of each case's reading window, and the PWL points of Q's lag in radians."""
    period = 1 / F_CLOCK
    windows, points, start = [], [], 0.0
    for index, (lag, _) in enumerate(cases):
        if index == 0:
            points.append((0.0, math.radians(lag)))
            end = start + SETTLE_CYCLES * period
        else:
            last = points[-1][1]
            turn = (math.radians(lag) - last + math.pi) % (2 * math.pi) - math.pi
            points += [(start, last), (start + RAMP_CYCLES * period, last + turn)]
            end = start + (RAMP_CYCLES + CASE_CYCLES) * period
        windows.append((end - READ_CYCLES * period, end))
        start = end
    return windows, points, start


def testbench(corner, cases=CASES):
    """The detector side with its tank nodes driven through the kit's rppd from sine sources."""
    peak, common = codes.tank_drive(corner.name)
    vdd = corner.vdd
    windows, points, stop = schedule(cases)
    ports = sim.pll_ports()
    nets = {port: port for port in ports}
    nets["vss"] = "0"
    lines = [f'.include "{corner.folder / "detector_side.spice"}"',
             "xa " + " ".join(nets[port] for port in ports) + " detector_side"]
    lines += sim.supply_sources(vdd)
    lines += codes.bias_and_reset(vdd)
    lines.append("vlag lag 0 pwl(" + " ".join(f"{t * 1e9:.6f}n {value:.6f}" for t, value in points) + ")")
    omega = f"2*pi*{F_CLOCK:g}*time"
    waves = {"i_p": f"{common:g}+{peak:g}*sin({omega})", "i_n": f"{common:g}-{peak:g}*sin({omega})",
             "q_p": f"{common:g}+{peak:g}*sin({omega}-v(lag))", "q_n": f"{common:g}-{peak:g}*sin({omega}-v(lag))"}
    for node in TANK_NODES:
        lines += [f"bsrc_{node} src_{node} 0 v={waves[node]}",
                  f"xrs_{node} src_{node} xa.{node} 0 rppd w=2u l={SOURCE_LENGTH_UM}u"]
    step_ps = 1e12 / (STEPS_PER_CYCLE * F_CLOCK)
    saved = "v(qlag) v(xa.i_p) v(xa.q_p)"
    lines += [".options method=trap", ".control", f"save {saved}",
              f"tran {step_ps:.4g}p {stop * 1e9:.4f}n 0 {step_ps:.4g}p", f"wrdata qlag.txt {saved}", ".endc"]
    return "\n".join(lines), windows


def readings(t, qlag, windows, cases, vdd):
    """For each case the level that counts against it (the lowest where qlag must be high, the highest
    where it must be low) and its margin from half supply, positive when the case reads right."""
    t, qlag = np.asarray(t, dtype=float), np.asarray(qlag, dtype=float)
    if t.size != qlag.size or t.size < 2 or np.any(np.diff(t) < 0):
        raise sim.SimError("qlag waveform is empty, ragged or out of time order")
    if len(windows) != len(cases):
        raise sim.SimError(f"{len(windows)} windows for {len(cases)} cases")
    found = []
    for (start, end), (lag, high) in zip(windows, cases):
        inside = (t >= start) & (t <= end)
        if t[-1] < end * (1 - 1e-9) or np.count_nonzero(inside) < 4:
            raise sim.SimError(f"the run does not cover the window of the {lag} degree case")
        level = float(np.min(qlag[inside]) if high else np.max(qlag[inside]))
        margin = level - vdd / 2 if high else vdd / 2 - level
        found.append({"lag_deg": lag, "high": high, "level_v": level, "margin_v": margin})
    return found


def case_name(lag):
    return f"lag{lag}" if lag > 0 else f"lead{-lag}"


def run(corner, name="qlag", cases=CASES):
    """One transient of the detector side through the cases; returns their readings."""
    (corner.folder / "detector_side.spice").write_text(detector_side())
    body, windows = testbench(corner, cases)
    corner.run(name, corner.deck(f"{name} {corner.name}", body, stdcells=True))
    t, (qlag, _, _) = sim.read_wrdata(corner.folder / name / "qlag.txt", 3)
    return readings(t, qlag, windows, cases, corner.vdd)


def lagging_level(corner):
    """qlag as the logic takes it with Q lagging I by 90 degrees: 1 only if it stays above half supply."""
    reading, = run(corner, "qlag_lagging", LAGGING)
    return int(reading["margin_v"] > 0)
