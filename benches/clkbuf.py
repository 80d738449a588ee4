#!/usr/bin/env python3
"""Clock buffer block bench: delay and delay spread of eight buffers on one sample's mismatch."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

from aitq import codes, measure, sim

F_CLOCK = 4.0e9

SOURCE_LENGTH_UM = 0.4

# Two bias references feed four buffers each, as cgm_bias does in the DCO.
COPIES = 8
SAMPLERS = 4
ROUTE_FF = 80

STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 24
MEASURE_CYCLES = 8


def testbench(corner):
    try:
        peak, common = codes.tank_drive(corner)
    except ValueError as error:
        raise sim.SimError(str(error)) from error
    lines = [
        f"vsrc_p src_p 0 sin({common} {peak} {F_CLOCK:g} 0 0 0)",
        f"vsrc_n src_n 0 sin({common} {peak} {F_CLOCK:g} 0 0 180)",
        "vld vld 0 {vdd}",
        "vbias vbias 0 {vdd}",
    ]
    for reference in range(COPIES // 4):
        lines.append(f"xbias{reference} vbias 0 vbias dac{reference} div{reference} dq{reference} "
                     + " ".join(f"ib{4 * reference + k}" for k in range(4))
                     + f" c0_{reference} c1_{reference} vref{reference} cgm_bias")
        for unused in ("dac", "div", "dq", "c0_", "c1_"):
            lines.append(f"xsink_{unused}{reference} {unused}{reference} {unused}{reference} 0 0 "
                         "sg13_lv_nmos w=4u l=2u")

    # Each buffer has its own supply source, so its current stands alone.
    for copy in range(COPIES):
        lines += [
            f"vdd{copy} vdd{copy} 0 {{vdd}}",
            f"vsense_p{copy} src_p sp{copy} 0",
            f"vsense_n{copy} src_n sn{copy} 0",
            f"xrp{copy} sp{copy} in_p{copy} 0 rppd w=2u l={SOURCE_LENGTH_UM}u",
            f"xrn{copy} sn{copy} in_n{copy} 0 rppd w=2u l={SOURCE_LENGTH_UM}u",
            f"xdut{copy} in_p{copy} in_n{copy} out{copy} ib{copy} vdd{copy} 0 clkbuf",
            f"xroute{copy} out{copy} 0 cparasitic c={ROUTE_FF}f",
        ]
        lines += [f"xs{copy}_{k} out{copy} vld 0 sampler" for k in range(SAMPLERS)]
    return "\n".join(lines)


def edge_delay(t, start, end, level, period):
    """Mean time from each rising zero crossing of start to the next rising crossing of end at level."""
    starts = measure.crossings(t, start, 0.0, "rise")
    ends = measure.crossings(t, end, level, "rise")
    if starts.size < 3 or ends.size < 3:
        raise sim.SimError(f"{ends.size} output edges for {starts.size} input edges")
    starts = starts[starts < ends[-1]]
    delay = ends[np.searchsorted(ends, starts)] - starts
    if np.ptp(delay) > 0.02 * period:
        raise sim.SimError(f"delay moves by {np.ptp(delay) * 1e12:.2f} ps in the window")
    return float(np.mean(delay))


def duty(t, v, level, period):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if rises.size < 2 or falls.size < 2:
        raise sim.SimError(f"{rises.size} rising and {falls.size} falling output edges")
    rises = rises[rises < falls[-1]]
    return float(np.mean(falls[np.searchsorted(falls, rises)] - rises)) / period


def input_admittance(t, current, voltage, hertz):
    """Current over voltage at hertz, both as phasors over whole cycles of t. The current flows into the node."""
    t, (current, voltage) = measure._waveform(t, current=current, voltage=voltage)
    kernel = np.exp(-2j * np.pi * hertz * t)
    phasor_v = np.trapezoid(voltage * kernel, t)
    amplitude = 2 * abs(phasor_v) / (t[-1] - t[0])
    if amplitude < 1e-3 * float(np.max(np.abs(voltage))):
        raise measure.MeasureError(f"the voltage has no part at {hertz:g} Hz")
    return np.trapezoid(current * kernel, t) / phasor_v


def figures(log):
    """The figures a bench run printed, as a dict."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", log)}


def pool(folder):
    """Pooled delay sigma and the means of the other figures over the samples of one signoff sim run."""
    logs = sorted(Path(folder).glob("spec/clkbuf/*_sample_*/command.log"))
    runs = [figures(log.read_text()) for log in logs]
    if not runs or any("delay_sigma_ps" not in run for run in runs):
        raise sim.SimError(f"{folder} holds no complete clkbuf samples")
    sigmas = np.array([run["delay_sigma_ps"] for run in runs])
    mean = {name: float(np.mean([run.get(name, np.nan) for run in runs]))
            for name in ("delay_ps", "duty_pct", "power_mw", "cin_p_ff", "cin_n_ff", "cpu_min")}
    return {"samples": len(runs), "sigma_ps": float(np.sqrt(np.mean(sigmas ** 2))),
            "sigma_low_ps": float(sigmas.min()), "sigma_high_ps": float(sigmas.max()), **mean}


def report(folders):
    for folder in folders:
        result = pool(folder)
        print(f"{Path(folder).name}: {result['samples']} samples, delay sigma {result['sigma_ps']:.3f} ps pooled "
              f"({result['sigma_low_ps']:.3f} to {result['sigma_high_ps']:.3f}), delay {result['delay_ps']:.1f} ps, "
              f"duty {result['duty_pct']:.1f} %, {result['power_mw']:.2f} mW, "
              f"cin {result['cin_p_ff']:.1f} and {result['cin_n_ff']:.1f} fF, {result['cpu_min']:.2f} CPU-minutes a sample")
    return 0


def main():
    corner = sim.Corner()
    period = 1 / F_CLOCK
    step_ps = period * 1e12 / STEPS_PER_CYCLE
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period

    saved = [f"v({node}{copy})" for copy in range(COPIES) for node in ("in_p", "in_n", "out")]
    saved += [f"i({source}{copy})" for copy in range(COPIES) for source in ("vdd", "vsense_p", "vsense_n")]
    body = "\n".join([testbench(corner.name), ".options method=trap", ".control",
                      f"save {' '.join(saved)}",
                      f"tran {step_ps:.4g}p {stop * 1e9:.4f}n 0 {step_ps:.4g}p",
                      f"wrdata clkbuf.txt {' '.join(saved)}",
                      ".endc"])
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    corner.run("clkbuf", corner.deck(f"clkbuf {corner.name} sample {corner.seed}", body))
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before

    t, signals = sim.read_wrdata(corner.folder / "clkbuf" / "clkbuf.txt", len(saved))
    window = t >= SETTLE_CYCLES * period - 1e-15
    t = t[window]
    signals = [v[window] for v in signals]
    level = corner.vdd / 2

    delays, duties, powers, capacitances, conductances, lows, highs = [], [], [], [], [], [], []
    for copy in range(COPIES):
        in_p, in_n, out = signals[3 * copy: 3 * copy + 3]
        supply, current_p, current_n = signals[3 * COPIES + 3 * copy: 3 * COPIES + 3 * copy + 3]
        try:
            delays.append(edge_delay(t, in_p - in_n, out, level, period))
            duties.append(duty(t, out, level, period))
        except sim.SimError as error:
            raise sim.SimError(f"buffer {copy}: {error}") from error
        powers.append(-float(np.mean(supply)) * corner.vdd)

        # output levels, reported for the worst buffer
        lows.append(float(np.min(out)))
        highs.append(float(np.max(out)))

        # input admittance of each half at the fundamental
        whole = t <= t[0] + (MEASURE_CYCLES - 1) * period
        for current, node in ((current_p, in_p), (current_n, in_n)):
            admittance = input_admittance(t[whole], current[whole], node[whole], F_CLOCK)
            capacitances.append(admittance.imag / (2 * np.pi * F_CLOCK))
            conductances.append(admittance.real)

    delays = np.array(delays)
    print(f"delay_ps = {np.mean(delays) * 1e12:.3f}")
    print(f"delay_sigma_ps = {np.std(delays, ddof=1) * 1e12:.4f}")
    print(f"delay_spread_ps = {np.ptp(delays) * 1e12:.4f}")
    for copy, delay in enumerate(delays):
        print(f"delay_{copy}_ps = {delay * 1e12:.4f}")
    print(f"duty_pct = {np.mean(duties) * 100:.2f}")
    print(f"power_mw = {np.mean(powers) * 1e3:.3f}")
    print(f"out_low_v = {np.max(lows):.3f}")
    print(f"out_high_v = {np.min(highs):.3f}")
    print(f"cin_p_ff = {np.mean(capacitances[0::2]) * 1e15:.2f}")
    print(f"cin_n_ff = {np.mean(capacitances[1::2]) * 1e15:.2f}")
    print(f"gin_p_us = {np.mean(conductances[0::2]) * 1e6:.1f}")
    print(f"gin_n_us = {np.mean(conductances[1::2]) * 1e6:.1f}")
    print(f"cpu_min = {cpu_seconds / 60:.3f}")
    print(f"# corner {corner.name} sample {corner.seed}: {COPIES} buffers, {STEPS_PER_CYCLE} steps a cycle, "
          f"{cpu_seconds:.1f} CPU seconds in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--pool"]:
            sys.exit(report(sys.argv[2:]))
        sys.exit(main())
    except (sim.SimError, measure.MeasureError) as error:
        print(f"clkbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
