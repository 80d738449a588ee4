#!/usr/bin/env python3
"""Model bench: block runs at the corner, the fit, and the phase-domain model's rows."""

import dataclasses
import json
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from aitq import codes, fit, measure, model, noise, sequence, sim
from aitq.sim import derived_pll
from aitq.logic_model import REGISTERS

F_TARGET = 4.000e9
F_REF = 125e6
STEPS_PER_CYCLE = 50
# The ISF run's two copies share every time step, so the solver's phase error cancels between them.
# At tt 50 steps a cycle gave an ISF rms within 3 % of 100 steps.
ISF_STEPS_PER_CYCLE = 50
EDGE_PS = 50

PLL_PORTS = sim.pll_ports()

# The tank runs keep every load the tanks see, the sequence detectors among them, and drop what only
# the REF detector and the lanes see: the lane samplers, the REF detector and the divide-by-16. The
# divider run keeps the divider and the REF detector, whose pin loads ph0.
TANK_DROP = {"sampler", "bbpd", "div16_tspc"}
DIVIDER_DROP = {"sampler"}

# The block runs use the mid tail code. The trim search is not run here, so the model keeps its typed
# swing against tail code.
TAIL_CODE = 8

# tuning runs (ns), each from its own operating point, frequency over the last READ_NS
# The probe bands only choose the band and shape the model's band table, which the band run anchors. At
# tt, reading them 1 ns earlier moved no band by more than 0.04 % and left the choice unchanged.
PROBE_NS = 4.0
BAND_NS = 6.0
READ_NS = 1.5
FINE_PROBES = (128, 384)
DIVIDER_RELEASE_NS = 1.0
KICK_NS = 0.6
KICK_MA = 1.5
# 1/f^2 falls by its own amount for each coarse bit set, so codes 0, 1, 3, 7, 15 and 31 give every band.
BAND_PROBES = [0, 1, 3, 7, 15, 31]

# ISF run: differential kicks on the I tank, then common-mode kicks on its tail node
# Against 16 kicks from 4 ns, 12 kicks from 3 ns moved the ISF rms by 0.9 % and its dc term within its own
# fit error at tt, and the phase noise at 1 MHz by 0.03 dB, for a run a fifth shorter.
ISF_START_NS = 3.0
ISF_SPACING_CYCLES = 3.618
ISF_DIFF_KICKS = 12
ISF_TAIL_KICKS = 8
ISF_KICK_PS = 20.0
ISF_CHARGE_FRACTION = 0.01
ISF_READ_CYCLES = 2

# dc current into the I tank's tail node for its pushing
PUSH_UA = 50.0

# .noise at the cycle's bias points
NOISE_PHASES = 16
NOISE_OCTAVES = 19

COIL_DIFFERENTIAL_H = 1.5e-9

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 62.5e6

# model runs, in REF cycles: 0.4 ms for the calibration to settle, then the window that is read
SETTLE_CYCLES = 50_000
WINDOW_CYCLES = 32_768
TRANSFER_CYCLES = 131_072
DITHER_CYCLES = 4_096

# A bang-bang loop slews on a tone whose slope is large against its correction a cycle, so the tones
# above 1 MHz stay at 0.05 ps. Below that they grow as 1/f, which keeps the same slope and lifts them out
# of the DCO's flicker that the loop leaves in.
TONES_HZ = [0.1e6, 0.2e6, 0.4e6, 0.7e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.2e6, 4.5e6, 6.5e6]
TONE_PS = 0.05
TONE_FLAT_HZ = 1e6
# white REF jitter of the refjitter rows, rms
REF_JITTER_PS = {"": 0.0, "_refjitter": 0.5, "_refjitter1ps": 1.0}
# The calibration reaches the bottom of its clamp on the corner's own jitter and the top with the larger
# REF jitter. With the calibration off the loop settles within the integrator's 256 cycles and the phase
# pull-in.
CLAMP_CASES = (("beta_min", ""), ("beta_max", "_refjitter1ps"))
CLAMP_SETTLE_CYCLES = 16_384

# Output run: REF into the kit buffer as the loop deck has it, and the logic's fine code back through the
# pll's kit buffers into both fine banks. The logic is the loop deck's co-simulation, so its delays are the
# loop deck's: 1 ps into the logic, 10 ps inside it plus the routed code path at the corner
# (model.CODE_PATH_S), and a 30 ps edge back to CMOS levels. Every bit follows REF, rising on its rising
# edge and falling on its falling one, so a run of one REF edge each way gives both delays of every bit.
OUTPUT_REF_NS = (2.0, 8.0)
# The bits settle within the code path and 2.5 ns after the falling edge: the single kit buffer that drives
# bit 8 takes 1.6 ns at tt.
OUTPUT_SETTLE_NS = 2.5
OUTPUT_CODES = (16, 0)
BRIDGE_IN_PS = 1
LOGIC_DELAY_PS = 10
BRIDGE_EDGE_PS = 30
FINE_BITS = 9

# cold starts from reset, one a DIV start phase
COLD_PHASES = 4


def log(text):
    print(text, file=sys.stderr)


def cpu_seconds():
    """CPU time of the bench and of every ngspice and Icarus run it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return sum(item.ru_utime + item.ru_stime for item in usage)


# decks

def core_tail_node(instance):
    """The node of the I core's tail, where its tail noise enters: the coil centre tap of a top-biased
    core, or the pair's common source of a bottom-biased one."""
    qdco = re.sub(r"\n\+", " ", (sim.ROOT / "spice" / "qdco.spice").read_text())
    core = re.sub(r"\n\+", " ", (sim.ROOT / "spice" / "core.spice").read_text())
    ports = re.search(r"(?im)^\.subckt\s+core\s+(.*)$", core).group(1).split()
    line = re.search(r"(?im)^xcore_i\s+(.*)$", qdco).group(1).split()
    if "ct" in ports:
        return f"{instance}.xdco.{line[ports.index('ct')]}"
    if re.search(r"(?im)^x\w+\s+t_p\s+t_n\s+tail\s", core):
        return f"{instance}.xdco.xcore_i.tail"
    raise sim.SimError("the core has neither a centre-tap port nor a tail node")


def pwl_bits(name, node, width, schedule, vdd):
    """Code sources with real edges: schedule is [(start_ns, code)], the first at 0."""
    lines = []
    for k in range(width):
        points, level = [], None
        for start, code in schedule:
            value = vdd * ((code >> k) & 1)
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(start, level), (start + EDGE_PS * 1e-3, value)]
            level = value
        text = " ".join(f"{t:.4f}n {v:g}" for t, v in points)
        lines.append(f"v{name}{k} {node}{k} 0 pwl({text})")
    return lines


def instance_lines(instance, cell, coarse, fine, tail, vdd, divider_release_ns=None, tie=()):
    """One derived pll with its code sources (through the pll's own kit buffers) and its start-up kick."""
    nets = {port: f"{instance}_{port}" for port in PLL_PORTS}
    for port in sim.pll_supplies():
        nets[port] = port
    nets["vss"] = "0"
    for port in tie:
        nets[port] = "0"
    lines = [f"x{instance} " + " ".join(nets[port] for port in PLL_PORTS) + f" {cell}"]
    for prefix, width, schedule in (("lc", 5, coarse), ("lf", 9, fine)):
        lines += pwl_bits(f"{prefix}_{instance}_", f"{instance}_{prefix}", width, schedule, vdd)
    lines += codes.level_bits(f"lt_{instance}_", f"{instance}_lt", tail, 4, vdd)
    lines += codes.bias_and_reset(vdd, f"_{instance}", nets["lbias"], nets["ldivrst"], divider_release_ns,
                                  EDGE_PS * 1e-3)
    if "refin" not in tie:
        lines.append(f"vref_{instance} {nets['refin']} 0 0")

    # The kick starts both tanks in the Q-lagging sequence, so the run skips the slow build-up from noise.
    node = f"x{instance}"
    lines.append(f"bkick_i_{instance} {node}.i_p {node}.i_n "
                 f"i={KICK_MA}m*sin(2*pi*{F_TARGET:g}*time)*(time<{KICK_NS}n)")
    lines.append(f"bkick_q_{instance} {node}.q_p {node}.q_n "
                 f"i=-{KICK_MA}m*cos(2*pi*{F_TARGET:g}*time)*(time<{KICK_NS}n)")
    return lines


TANK_TIES = ("refin", "refb", "e", "ph7", "ph6", "ph5", "ph4", "ph3", "ph2", "ph1", "ph0")


class Bench:
    def __init__(self, corner=None):
        self.corner = corner or sim.Corner()
        self.vdd = self.corner.vdd
        self.figures = {}
        self.merged = self._merge_netlist()
        self.tank_cell = self._subcircuit("tank", TANK_DROP)
        self.divider_cell = self._subcircuit("divider", DIVIDER_DROP)

    def _merge_netlist(self):
        # The clkbuf's stages are split into many equal instances for their mismatch, which this bench does
        # not draw. Folding them into one instance each takes about a third of the transistors out of every
        # tank run, with the same equations.
        return self.corner.fold_parallel()

    def _subcircuit(self, name, drop_cells, drop_names=()):
        path = self.corner.folder / f"{name}.spice"
        path.write_text(derived_pll(name, drop_cells, drop_names))
        return path

    def deck(self, title, cells, body):
        includes = [f'.include "{sim.ROOT / "spice" / "qdco.spice"}"'] + [f'.include "{path}"' for path in cells]
        supplies = [f"vdd vdd 0 {self.vdd:g}"] + sim.supply_sources(self.vdd)
        return self.corner.deck(title, "\n".join(includes + supplies + [body]), stdcells=True)

    def run(self, name, deck):
        started = time.monotonic()
        log_text = self.corner.run(name, deck)
        log(f"{name}: {time.monotonic() - started:.1f} s wall")
        return log_text

    def waveforms(self, name, columns):
        return sim.read_wrdata(self.corner.folder / name / f"{name}.txt", columns)

    # tuning

    def transient(self, name, copies, stop_ns, save, steps_per_cycle=STEPS_PER_CYCLE, extra=()):
        """One transient of derived plls side by side, each given as (instance, cell, coarse, fine, release_ns)."""
        step_ps = 1e12 / (steps_per_cycle * F_TARGET)
        lines, cells = [], []
        for instance, cell, coarse, fine, release_ns in copies:
            ties = TANK_TIES if cell == self.tank_cell else ("e",)
            lines += instance_lines(instance, cell.stem, [(0.0, coarse)], [(0.0, fine)], TAIL_CODE, self.vdd,
                                    release_ns, ties)
            if cell not in cells:
                cells.append(cell)
        body = "\n".join(lines + list(extra) + [
            ".options method=trap", ".control", f"save {' '.join(save)}",
            f"tran {step_ps:.4g}p {stop_ns}n 0 {step_ps:.4g}p",
            f"wrdata {name}.txt {' '.join(save)}", ".endc"])
        self.run(name, self.deck(f"model {name}", cells, body))
        t, signals = self.waveforms(name, len(save))
        log(f"{name}: {t.size} points over {stop_ns:.2f} ns, at most {step_ps:.3g} ps a step "
            f"({t.size / (stop_ns * 1e-9 * F_TARGET):.1f} points a 4 GHz cycle)")
        return t, signals

    @staticmethod
    def tank_edges(t, positive, negative):
        return measure.crossings(t, positive - negative, 0.0, "rise")

    @staticmethod
    def window_frequency(edges, start_ns, stop_ns):
        inside = edges[(edges >= start_ns * 1e-9) & (edges <= stop_ns * 1e-9)]
        if inside.size < 4:
            raise sim.SimError(f"{inside.size} tank edges between {start_ns} and {stop_ns} ns")
        return (inside.size - 1) / (inside[-1] - inside[0])

    def tuning(self):
        """Frequencies at fine code 0 of the probe bands, each from its own operating point.

        The bands share one deck, so ngspice reads the kit and the netlist once. Each run sets the coarse
        bits by parameter and resets the circuit, so it starts as a deck of its own would."""
        name = "probes"
        step_ps = 1e12 / (STEPS_PER_CYCLE * F_TARGET)
        lines = instance_lines("a", self.tank_cell.stem, [(0.0, 0)], [(0.0, 0)], TAIL_CODE, self.vdd, None,
                               TANK_TIES)
        coarse_bits = [f"vlc_a_{k} a_lc{k} 0 pwl(0.0000n {{lc{k}}})" for k in range(5)]
        lines = [line for line in lines if not line.startswith("vlc_a_")] + coarse_bits
        lines += [".param " + " ".join(f"lc{k}=0" for k in range(5)), ".options method=trap", ".control"]
        for code in BAND_PROBES:
            lines += [f"alterparam lc{k}={self.vdd * ((code >> k) & 1):g}" for k in range(5)]
            lines += ["reset", "save v(xa.i_p) v(xa.i_n)", f"tran {step_ps:.4g}p {PROBE_NS}n 0 {step_ps:.4g}p",
                      f"wrdata {name}{code}.txt v(xa.i_p) v(xa.i_n)"]
        self.run(name, self.deck(f"model {name}", [self.tank_cell], "\n".join(lines + [".endc"])))

        probes = {}
        for code in BAND_PROBES:
            t, (p, n) = sim.read_wrdata(self.corner.folder / name / f"{name}{code}.txt", 2)
            log(f"probe{code}: {t.size} points over {PROBE_NS:.2f} ns, at most {step_ps:.3g} ps a step "
                f"({t.size / (PROBE_NS * 1e-9 * F_TARGET):.1f} points a 4 GHz cycle)")
            probes[code] = self.window_frequency(self.tank_edges(t, p, n), PROBE_NS - READ_NS, PROBE_NS)
        return probes

    @staticmethod
    def band_table(probes):
        """Every band at fine code 0, and the band that puts 4.000 GHz nearest mid fine code."""
        inverse = {code: 1 / hertz ** 2 for code, hertz in probes.items()}
        weights = [inverse[(1 << k) - 1] - inverse[(1 << (k + 1)) - 1] for k in range(5)]
        if min(weights) <= 0:
            raise sim.SimError(f"a coarse bit does not raise the frequency: {weights}")
        bands = [1 / math.sqrt(inverse[0] - sum(w for k, w in enumerate(weights) if code >> k & 1))
                 for code in range(32)]
        below = [code for code in range(31) if bands[code] <= F_TARGET]
        if not below:
            raise sim.SimError("4.000 GHz lies below every coarse band")

        # the fine span taken as about twice a coarse step, for the choice alone
        def distance(code):
            lsb = 2.2 * (bands[code + 1] - bands[code]) / 511
            return abs((F_TARGET - bands[code]) / lsb - 255.5)

        return bands, min(below, key=distance)

    def band_run(self, coarse):
        """The band that holds 4.000 GHz at two fine codes side by side, one copy with its divider running."""
        low, high = FINE_PROBES
        save = ["v(xa.i_p)", "v(xa.i_n)", "v(xb.i_p)", "v(xb.i_n)", "v(xa.ck2)", "v(a_ph0)"]
        copies = [("a", self.divider_cell, coarse, low, DIVIDER_RELEASE_NS),
                  ("b", self.tank_cell, coarse, high, None)]
        t, (ap, an, bp, bn, ck2, ph0) = self.transient("band", copies, BAND_NS, save)
        edges_low, edges_high = self.tank_edges(t, ap, an), self.tank_edges(t, bp, bn)
        f_low = self.window_frequency(edges_low, BAND_NS - READ_NS, BAND_NS)
        f_high = self.window_frequency(edges_high, BAND_NS - READ_NS, BAND_NS)
        kf = (f_high - f_low) / (high - low)
        if not 20e3 < kf < 500e3:
            raise sim.SimError(f"fine step of {kf / 1e3:.1f} kHz is not a fine bank's")

        # divider delay: tank to ck2, then ck2 to ph0, each shorter than its own input period
        clock_edges = measure.crossings(t, ck2, self.vdd / 2, "rise")
        div_edges = measure.crossings(t, ph0, self.vdd / 2, "rise")
        div_edges = div_edges[div_edges > DIVIDER_RELEASE_NS * 1e-9]
        if div_edges.size == 0:
            raise sim.SimError("the divider gave no DIV edge")
        delays = []
        for edge in div_edges:
            clock = clock_edges[clock_edges < edge][-1]
            delays.append(edge - edges_low[edges_low < clock][-1])
        window = t > (BAND_NS - READ_NS) * 1e-9
        swing = float(np.ptp((ap - an)[window]) / 4)
        return {"kf": kf, "f_low": f_low, "f_high": f_high, "divider_s": float(np.mean(delays)), "swing_v": swing}


    # ISF

    def isf_run(self, coarse, fine, swing_v):
        """Two equal copies at the 4 GHz codes, one of them kicked: differential kicks on the I tank, then kicks on
        its tail node. Both copies share every time step, so the solver's own phase error cancels between them."""
        period = 1 / F_TARGET
        node_capacitance = 2 / ((2 * math.pi * F_TARGET) ** 2 * COIL_DIFFERENTIAL_H)
        charge = ISF_CHARGE_FRACTION * node_capacitance * swing_v
        kicks = ISF_START_NS * 1e-9 + np.arange(ISF_DIFF_KICKS + ISF_TAIL_KICKS) * ISF_SPACING_CYCLES * period
        stop_ns = (kicks[-1] + ISF_SPACING_CYCLES * period) * 1e9

        def pulses(times):
            width = ISF_KICK_PS * 1e-12
            peak = 2 * charge / width
            points = ["0 0"]
            for at in times:
                points += [f"{(at - width / 2) * 1e9:.6f}n 0", f"{at * 1e9:.6f}n {peak:.6g}",
                           f"{(at + width / 2) * 1e9:.6f}n 0"]
            return " ".join(points)

        tail_a, tail_b = core_tail_node("xa"), core_tail_node("xb")
        extra = [f"ikick_diff xb.i_n xb.i_p pwl({pulses(kicks[:ISF_DIFF_KICKS])})",
                 f"ikick_tail 0 {tail_b} pwl({pulses(kicks[ISF_DIFF_KICKS:])})"]
        self.bias_nodes = ["xa.i_p", "xa.i_n", "xa.q_p", "xa.q_n", tail_a, tail_a.replace("_i", "_q")]
        save = ["v(xb.i_p)", "v(xb.i_n)"] + [f"v({node})" for node in self.bias_nodes]
        copies = [("a", self.tank_cell, coarse, fine, None), ("b", self.tank_cell, coarse, fine, None)]
        t, signals = self.transient("isf", copies, stop_ns, save, ISF_STEPS_PER_CYCLE, extra)
        kicked = self.tank_edges(t, signals[0], signals[1])
        reference = self.tank_edges(t, signals[2], signals[3])
        phases = noise.kick_phases(reference, kicks)
        shifts = noise.phase_steps(reference, kicked, kicks, ISF_READ_CYCLES)
        differential = noise.Isf(phases[:ISF_DIFF_KICKS], shifts[:ISF_DIFF_KICKS], charge, harmonics=3)
        tail = noise.Isf(phases[ISF_DIFF_KICKS:], shifts[ISF_DIFF_KICKS:], charge, harmonics=2)

        # bias points over the last whole cycle of the reference copy
        last = reference[-2]
        cycle = reference[-1] - last
        points = last + np.arange(NOISE_PHASES) / NOISE_PHASES * cycle
        bias = {node: np.interp(points, t, values) for node, values in zip(self.bias_nodes, signals[2:])}
        return {"differential": differential, "tail": tail, "charge": charge, "f0": 1 / cycle,
                "bias": bias, "phases": np.arange(NOISE_PHASES) / NOISE_PHASES}


    def pushing_run(self, coarse, fine):
        """The I tank's tail node pushed by a dc current, against an equal copy without it: the mean of the
        tail node's ISF in rad/C, 2 pi df/dI. A kick on that node moves the amplitude, which relaxes over
        many cycles, so its kicks read the mean too poorly for the flicker that enters there."""
        tail_b = core_tail_node("xb")
        save = ["v(xa.i_p)", "v(xa.i_n)", "v(xb.i_p)", "v(xb.i_n)"]
        copies = [("a", self.tank_cell, coarse, fine, None), ("b", self.tank_cell, coarse, fine, None)]
        t, (ap, an, bp, bn) = self.transient("pushing", copies, BAND_NS, save,
                                             extra=[f"ipush 0 {tail_b} dc {PUSH_UA}u"])
        f_a = self.window_frequency(self.tank_edges(t, ap, an), BAND_NS - READ_NS, BAND_NS)
        f_b = self.window_frequency(self.tank_edges(t, bp, bn), BAND_NS - READ_NS, BAND_NS)
        return 2 * math.pi * (f_b - f_a) / (PUSH_UA * 1e-6)

    # device noise at the cycle's bias points

    def noise_run(self, coarse, fine, isf):
        """.noise with the tank and tail nodes held at their voltages at each phase of the cycle. The noise
        current into the I tank's two node sources and into its tail node source is read at f0, which holds
        the white level (and the coil's loss at its parallel value), and down to f0 / 2^19 for the flicker."""
        f0 = isf["f0"]
        bias = isf["bias"]
        nodes = [node.replace("xa.", "xn.", 1) for node in bias]
        held = ["vhold_ip", "vhold_in", "vhold_qp", "vhold_qn", "vhold_ti", "vhold_tq"]
        lines = instance_lines("n", self.tank_cell.stem, [(0.0, coarse)], [(0.0, fine)], TAIL_CODE, self.vdd,
                               None, TANK_TIES)
        lines = [line for line in lines if not line.startswith("bkick")]
        for name, node, values in zip(held, nodes, bias.values()):
            lines.append(f"{name} {node} 0 dc {values[0]:.6f}")
        lines += ["hsense_ip sense_ip 0 vhold_ip 1", "hsense_in sense_in 0 vhold_in 1",
                  "hsense_ti sense_ti 0 vhold_ti 1", "vnoise_in noise_in 0 dc 0 ac 1",
                  "rnoise_in noise_in 0 1k", ".options sparse", ".control"]
        start = f0 / 2 ** NOISE_OCTAVES
        plot = 0
        for index in range(NOISE_PHASES):
            for name, values in zip(held, bias.values()):
                lines.append(f"alter {name} dc = {values[index]:.6f}")
            for output, tag in (("v(sense_ip,sense_in)", "d"), ("v(sense_ti)", "t")):
                lines.append(f"noise {output} vnoise_in oct 1 {start:.6g} {f0:.6g}")
                plot += 1
                lines += [f"setplot noise{2 * plot - 1}", f"let {tag}{index} = onoise_spectrum",
                          f"print {tag}{index}"]
        lines.append(".endc")
        log_text = self.run("noise", self.deck("model noise", [self.tank_cell], "\n".join(lines)))

        spectra = {}
        for tag, index, block in re.findall(r"(?ms)^Index\s+frequency\s+([dt])(\d+)\s*\n-+\n(.*?)(?=\n\s*\n|\Z)",
                                             log_text):
            rows = [line.split() for line in block.splitlines() if re.match(r"^\d+\s", line)]
            spectra[tag, int(index)] = np.array([[float(row[1]), float(row[2])] for row in rows])
        missing = [(tag, index) for tag in "dt" for index in range(NOISE_PHASES) if (tag, index) not in spectra]
        if missing or any(spectrum.shape != (NOISE_OCTAVES + 1, 2) for spectrum in spectra.values()):
            raise sim.SimError(f"noise spectra missing or short in the log: {missing[:4]}")
        frequency = spectra["d", 0][:, 0]
        density = {tag: np.array([spectra[tag, index][:, 1] ** 2 for index in range(NOISE_PHASES)]) for tag in "dt"}
        return frequency, density


    # detector

    def detector(self, lag):
        """Decision point, metastability window and added noise of bbpd at this corner, read lag REF edges
        after the sampling one."""
        try:
            from aitq import detector
        except ImportError:
            detector = None
        self.lag = lag

        # The detector's own measurement reads e on the REF edge after the sampling one. A detector that
        # needs more edges than that gets our sweep, which reads e where the logic does.
        if detector is not None and self.lag == 1:
            figures = detector.characterise(self.corner, duties=(0.5,), balance=False)
            found = {"decision_s": figures["decision"], "meta_s": figures["window"],
                     "noise_s": figures["noise"], "noise_measured": True}
        else:
            found = self.detector_sweep()
        found["lag"] = self.lag
        return found

    def detector_lag(self):
        """REF edges from the one that samples DIV to the first at which the logic can read the decision."""
        pattern_ps = [-80, 120, -80, -80, 120, 120, -80, 120, -80, -80]
        early = np.array([offset < 0 for offset in pattern_ps])
        _, levels, _ = self.decision_reads("detector_lag", pattern_ps)
        return fit.read_lag(levels > self.vdd / 2, early)

    def detector_sweep(self):
        """The detector's decision point and an upper bound of its window from our own sweeps, until the
        detector's own measurement is there. Its added noise is then not measured."""
        coarse_ps = np.linspace(-60, 60, 25)
        flip_ps = self.decision_sweep("detector_coarse", coarse_ps)[1]
        fine_ps = flip_ps + np.linspace(-4, 4, 33)
        point, _, undecided = self.decision_sweep("detector_fine", fine_ps)
        step = (fine_ps[1] - fine_ps[0]) * 1e-12
        return {"decision_s": point, "meta_s": step * (1 + undecided), "noise_s": 0.0, "noise_measured": False}

    def decision_sweep(self, name, sweep_ps):
        """DIV stepped past REF, one offset a REF cycle, with e read where the logic samples it, self.lag REF
        edges later. Returns the flip point at the pins, the source offset of the flip and the count of reads
        that were not yet at a rail."""
        sweep_ps = list(sweep_ps) + [sweep_ps[-1]] * (self.lag - 1)
        offsets, levels, _ = self.decision_reads(name, sweep_ps)
        count = len(sweep_ps) - (self.lag - 1)
        offsets, levels = offsets[:count], levels[self.lag - 1:self.lag - 1 + count]
        sweep_ps = sweep_ps[:count]
        undecided = int(np.count_nonzero(np.abs(levels - self.vdd / 2) < 0.3 * self.vdd))
        before, after, mixed = fit.decision_flip(levels > self.vdd / 2)
        return ((offsets[before] + offsets[after]) / 2, (sweep_ps[before] + sweep_ps[after]) / 2,
                max(undecided, mixed))

    def decision_reads(self, name, sweep_ps):
        """One transient of the detector with DIV stepped past REF, both through kit buffers from 50 ohm
        sources. Returns the offsets at the pins, e just before each following REF edge, and the time."""
        period_ns = 1e9 / F_REF
        cycles = len(sweep_ps)
        ref_edges = [1.0 + k * period_ns for k in range(cycles + 1)]
        rise = EDGE_PS * 1e-3

        def pulses(edges):
            points = ["0 0"]
            for edge in edges:
                points += [f"{edge - rise / 2:.6f}n 0", f"{edge + rise / 2:.6f}n {self.vdd:g}",
                           f"{edge + period_ns / 2 - rise / 2:.6f}n {self.vdd:g}",
                           f"{edge + period_ns / 2 + rise / 2:.6f}n 0"]
            return " ".join(points)

        div_edges = [edge + offset * 1e-3 for edge, offset in zip(ref_edges, sweep_ps)]
        body = f"""
vrefsrc refsrc 0 pwl({pulses(ref_edges)})
rref refsrc refin 50
vdivsrc divsrc 0 pwl({pulses(div_edges)})
rdiv divsrc divin 50
xrefbuf refb refin vdd 0 sg13g2_buf_2
xdivbuf div divin vdd 0 sg13g2_buf_1
xbbpd refb div e vdd 0 bbpd
xload e_out e vdd 0 sg13g2_buf_1
.options method=trap
.control
tran 1p {ref_edges[-1] + 0.5:.4f}n 0 20p
wrdata {name}.txt v(refb) v(div) v(e)
.endc
"""
        self.run(name, self.corner.deck(f"model {name}", f"vdd vdd 0 {self.vdd:g}\n" + body, stdcells=True))
        t, (refb, div, e) = self.waveforms(name, 3)
        keep = np.concatenate(([True], np.diff(t) > 0))
        t, refb, div, e = t[keep], refb[keep], div[keep], e[keep]
        ref_at = measure.crossings(t, refb, self.vdd / 2, "rise")
        div_at = measure.crossings(t, div, self.vdd / 2, "rise")
        if len(ref_at) != cycles + 1 or len(div_at) != cycles:
            raise sim.SimError(f"{name}: {len(ref_at)} REF and {len(div_at)} DIV edges, not {cycles + 1} and {cycles}")
        return div_at - ref_at[:-1], np.interp(ref_at[1:] - 50e-12, t, e), t


    # logic output

    def output_run(self):
        """Delay from REF at the detector's pins to each fine bit at the fine banks, rising after the rising REF
        edge and falling after the falling one, with the tank running at fixed codes."""
        rise = EDGE_PS * 1e-3
        (up, down), vdd = OUTPUT_REF_NS, self.vdd
        points = f"0 0 {up - rise / 2:.6f}n 0 {up + rise / 2:.6f}n {vdd:g} {down - rise / 2:.6f}n {vdd:g} " \
                 f"{down + rise / 2:.6f}n 0"
        coarse, fine = OUTPUT_CODES
        lines = instance_lines("a", self.tank_cell.stem, [(0.0, coarse)], [(0.0, fine)], TAIL_CODE, vdd, None,
                               TANK_TIES)
        lines = [line for line in lines if not line.startswith("vlf_a_")]
        digital = " ".join(f"dq{k}" for k in range(FINE_BITS))
        levels = " ".join(f"a_lf{k}" for k in range(FINE_BITS))
        lines += [f"vrefsrc refsrc 0 pwl({points})",
                  "rref refsrc refin 50",
                  "xrefbuf refb refin vdd 0 sg13g2_buf_2",
                  "xw_refb refb 0 cparasitic c=15f",
                  "xbbpd refb 0 e vdd 0 bbpd",
                  "aref [refb] [dref] tobits",
                  f".model tobits adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} "
                  f"rise_delay={BRIDGE_IN_PS}p fall_delay={BRIDGE_IN_PS}p)"]
        lines += [f"alogic{k} dref dq{k} logic" for k in range(FINE_BITS)]
        logic_ps = LOGIC_DELAY_PS + model.CODE_PATH_S[self.corner.name] * 1e12
        stop_ns = down + logic_ps * 1e-3 + OUTPUT_SETTLE_NS
        lines += [f".model logic d_buffer(rise_delay={logic_ps:.1f}p fall_delay={logic_ps:.1f}p)",
                  f"aout [{digital}] [{levels}] tolevels",
                  f".model tolevels dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
                  f"t_rise={BRIDGE_EDGE_PS}p t_fall={BRIDGE_EDGE_PS}p)"]
        save = ["v(refb)", "v(a_lf0)"] + [f"v(xa.f{k})" for k in range(FINE_BITS)]
        step_ps = 1e12 / (STEPS_PER_CYCLE * F_TARGET)
        body = "\n".join(lines + [".options method=trap", ".control", f"save {' '.join(save)}",
                                  f"tran {step_ps:.4g}p {stop_ns:.3f}n 0 {step_ps:.4g}p",
                                  f"wrdata output.txt {' '.join(save)}", ".endc"])
        self.run("output", self.deck("model output", [self.tank_cell], body))
        t, signals = self.waveforms("output", len(save))
        ref_up = measure.crossings(t, signals[0], vdd / 2, "rise")
        ref_down = measure.crossings(t, signals[0], vdd / 2, "fall")
        if ref_up.size != 1 or ref_down.size != 1:
            raise sim.SimError(f"output: {ref_up.size} rising and {ref_down.size} falling REF edges at the "
                               "detector's pins, not one each")

        def delay(wave, direction, after, before):
            crossings = measure.crossings(t, wave, vdd / 2, direction)
            crossings = crossings[(crossings > after) & (crossings < before)]
            if crossings.size != 1:
                raise sim.SimError(f"output: a fine bit crossed {crossings.size} times after a REF edge, not once")
            return float(crossings[0] - after)

        bridge = delay(signals[1], "rise", ref_up[0], ref_down[0])
        rising = np.array([delay(wave, "rise", ref_up[0], ref_down[0]) for wave in signals[2:]])
        falling = np.array([delay(wave, "fall", ref_down[0], t[-1] + 1) for wave in signals[2:]])
        return {"bridge_s": bridge, "rise_s": rising, "fall_s": falling}

    # phase noise

    def phase_noise(self, isf, frequency, density):
        """L(f) of the DCO by source: the I tank's differential and tail noise, each white and baseband, then
        both tanks. Returns the offsets inside the record and a column a source."""
        phases = isf["phases"]
        g_diff = isf["differential"](phases)
        g_tail = isf["tail"](phases) - isf["tail"].dc + isf["tail_pushing"]
        offsets = frequency[:-1]
        sources = {}
        for tag, g, spectra in (("differential", g_diff, density["d"] / 4), ("tail", g_tail, density["t"])):
            white = spectra[:, -1]
            sources[f"{tag}_white"] = np.full(offsets.size, noise.white_level(g, white)) / offsets ** 2
            sources[f"{tag}_baseband"] = np.array([
                noise.baseband_level(g, np.clip(spectra[:, k] - white, 0, None)) for k in range(offsets.size)
            ]) / offsets ** 2
        total = 2 * sum(sources.values())
        return offsets, sources, total


def write_phase_noise(path, offsets, sources, total, fitted):
    """L(f) by source for both tanks, the sum, and what the model's walk and flicker terms give."""
    names = list(sources)
    lines = ["offset_hz," + ",".join(names) + ",total,model"]
    for k, offset in enumerate(offsets):
        values = [2 * sources[name][k] for name in names] + [total[k], fitted[k]]
        lines.append(f"{offset:.6g}," + ",".join(f"{value:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def model_runs(params, seed):
    """The tracking gear closed around the bit-true filter: noise alone, then REF tones, then tones with white
    REF jitter. Each runs the settling time first and reads the window after it. Then the gain held at
    each end of the calibration's clamp, with the REF jitter that drives the calibration there."""
    cycles = SETTLE_CYCLES + WINDOW_CYCLES
    window = slice(SETTLE_CYCLES, cycles)
    results = {}

    # The detector's own noise adds to the jitter it decides on, though the plant's error leaves it out.
    quiet = model.run_tracking(params, cycles, seed)
    error = quiet.error_s[window]
    results["sigma_loop_s"] = float(np.std(error))
    results["sigma_e_s"] = math.hypot(results["sigma_loop_s"], params.detector_noise_s)
    results["dither_pp_s"] = fit.peak_to_peak(quiet.error_s, DITHER_CYCLES)
    results["rj_s"] = fit.integrated_rms(quiet.div_phase_s[window], BAND_LOW_HZ, BAND_HIGH_HZ)
    results["beta_lsb"] = float(np.mean(quiet.beta_lsb[window]))

    tones = fit.tones(TONES_HZ, TRANSFER_CYCLES)
    amplitudes = TONE_PS * 1e-12 * np.maximum(1.0, TONE_FLAT_HZ / tones)
    results["tones_hz"] = tones

    def transfer(tag, jitter_s, settle, **options):
        cycles = settle + TRANSFER_CYCLES
        modulation = fit.tone_modulation(tones, amplitudes, cycles)
        varied = dataclasses.replace(params, ref_jitter_s=jitter_s)
        trace = model.run_tracking(varied, cycles, seed + 1, ref_phase_s=modulation, **options)
        gains = fit.transfer(modulation[settle:], trace.div_phase_s[settle:], tones)
        results[f"bw{tag}_hz"], results[f"peaking{tag}_db"] = fit.bandwidth_and_peaking(tones, gains)
        results[f"beta_mean{tag}"] = float(np.mean(trace.beta_lsb[settle:]))
        results[f"beta_read{tag}"] = (float(trace.beta_lsb[settle]), float(trace.beta_lsb[-1]))
        results[f"gains{tag}"] = gains

    for tag, jitter_ps in REF_JITTER_PS.items():
        transfer(tag, jitter_ps * 1e-12, SETTLE_CYCLES)
    for end, tag in CLAMP_CASES:
        transfer(f"_{end}{tag}", REF_JITTER_PS[tag] * 1e-12, CLAMP_SETTLE_CYCLES, beta_lsb=REGISTERS[end] / 2 ** 14,
                 calibrate=False)
    return results


def logic_run(folder, module, environment, closed_loop=False):
    """One cocotb module on the RTL in Icarus, in its own folder. Returns the outcomes it recorded.

    The closed-loop starts run on closed_top, which runs ph0 as the DIV clock of the REF-activity check.
    """
    from cocotb_tools.runner import get_runner

    from aitq import closed

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    if results.exists():
        results.unlink()
    for path in (str(sim.ROOT), str(sim.ROOT / "benches")):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    build = folder / "build"
    sources, top = closed.rtl_sources(), "aitq_logic"
    if closed_loop:
        sources, top = sources + [closed.TOP], "closed_top"
    runner.build(sources=sources, hdl_toplevel=top, build_dir=build,
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    xunit = folder / "results.xml"
    runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=folder,
                extra_env=dict(environment, AITQ_RESULTS=str(results)), results_xml=str(xunit),
                log_file=folder / "cocotb.log", seed=1)
    crashed, count = closed.read_xunit(xunit)
    if crashed or count == 0:
        raise sim.SimError(f"the {module} run crashed or ran no test; see {folder / 'cocotb.log'}")
    return closed.read_results(results)


def register_cycles(folder):
    """REF cycles that the logic adds after the edge that takes e, from two RTL runs whose signs split."""
    outcomes = logic_run(folder, "model_registers", {})
    if len(outcomes) != 1 or not outcomes[0]["passed"]:
        raise sim.SimError(f"the register count failed: {outcomes}")
    log(f"register count: {outcomes[0]['detail']}")
    return outcomes[0]["edges"] - 1


def model_latency(corner, bench=None):
    """The model's latency at a corner from block runs: the detector's lag in REF cycles, the logic's
    register cycles on the RTL, and the output run from REF at the detector's pins to the fine banks. The
    clock-to-output weights each bit by how often a counting code toggles it, since the tracking gear's code
    moves mostly in its low bits."""
    bench = bench or Bench(corner)
    with ThreadPoolExecutor(max_workers=1) as pool:
        output_job = pool.submit(bench.output_run)
        lag = bench.detector_lag()
        registers = register_cycles(bench.corner.folder / "registers")
        output = output_job.result()
    weights = 0.5 ** np.arange(FINE_BITS)
    delays = (output["rise_s"] + output["fall_s"]) / 2
    clock_to_output = float(weights @ delays / weights.sum())
    latency = (lag + registers) / F_REF + clock_to_output
    return {"lag": lag, "register_cycles": registers, "output_s": clock_to_output, "latency_s": latency,
            "output": output}


def cold_lock(params, folder):
    """Cold starts of the RTL in Icarus closed around the fitted model: the outcome of the start with the
    longest lock time over the DIV start phases, or None where a start did not lock or locked falsely."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters_file = folder / "params.json"
    parameters_file.write_text(json.dumps(dataclasses.asdict(params)))
    outcomes = logic_run(folder, "model_cold", {"AITQ_PARAMS": str(parameters_file),
                                                "AITQ_PHASES": str(COLD_PHASES)}, closed_loop=True)
    if len(outcomes) != COLD_PHASES:
        raise sim.SimError(f"{len(outcomes)} cold starts reported, not {COLD_PHASES}")
    for outcome in outcomes:
        log(f"{outcome['case']}: {outcome['detail']}; steps end at (us) "
            + " ".join(f"{step} {end:.2f}" for step, end in outcome["steps_us"].items())
            + f"; {outcome['searches']} band searches, {outcome['hops']} hops")
    if not all(outcome["passed"] for outcome in outcomes):
        return None
    return max(outcomes, key=lambda outcome: outcome["lock_us"])


def block_runs(bench):
    """Tuning, divider, detector, ISF and .noise on transistors at the bench's corner."""
    latency = model_latency(bench.corner, bench)
    with ThreadPoolExecutor(max_workers=2) as pool:
        detector_job = pool.submit(bench.detector, latency["lag"])
        probes = bench.tuning()
        _, coarse = bench.band_table(probes)
        band = bench.band_run(coarse)
        band_hz = band["f_low"] - FINE_PROBES[0] * band["kf"]
        fine = round((F_TARGET - band_hz) / band["kf"])
        if not 16 <= fine <= 495:
            raise sim.SimError(f"4.000 GHz sits at fine code {fine} in band {coarse}, too near an end")
        pushing_job = pool.submit(bench.pushing_run, coarse, fine)
        isf = bench.isf_run(coarse, fine, band["swing_v"])
        frequency, density = bench.noise_run(coarse, fine, isf)
        detector = detector_job.result()
        isf["tail_pushing"] = pushing_job.result()
        qlag = sequence.lagging_level(bench.corner)
    return dict(probes=probes, coarse=coarse, band=band, band_hz=band_hz, fine=fine, isf=isf,
                frequency=frequency, density=density, detector=detector, latency=latency, qlag=qlag)


def main(blocks=None):
    started = time.monotonic()
    bench = Bench()
    corner = bench.corner.name
    log(f"# corner {corner}: block runs on transistors, {STEPS_PER_CYCLE} steps a 4 GHz cycle "
        f"({ISF_STEPS_PER_CYCLE} in the ISF run), tail code {TAIL_CODE}, {bench.merged} parallel kit "
        "transistors folded into their neighbours' m")
    blocks = blocks or block_runs(bench)
    cpu_blocks = cpu_seconds()
    probes, coarse, band, band_hz, fine, isf, frequency, density, detector, latency, qlag = (
        blocks[key] for key in ("probes", "coarse", "band", "band_hz", "fine", "isf", "frequency", "density",
                                "detector", "latency", "qlag"))

    bands, lsbs, anchor_error = fit.band_table(probes, coarse, band_hz, band["kf"])
    offsets, sources, total = bench.phase_noise(isf, frequency, density)
    white, flicker = noise.fit_walk_flicker(offsets, total, BAND_LOW_HZ, BAND_HIGH_HZ)
    f0 = isf["f0"]
    walk = noise.walk_per_cycle(white, f0, 1 / F_REF)
    flicker_cycle = fit.flicker_per_cycle(flicker, f0)
    rj_free = noise.integrated_jitter(offsets, total, f0, BAND_LOW_HZ, BAND_HIGH_HZ)
    # the model accumulates its noise once a REF cycle, so it has no L(f) above half the REF rate
    fitted = np.where(offsets < F_REF / 2, fit.model_ssb(offsets, walk, flicker_cycle, f0), np.nan)
    write_phase_noise(bench.corner.folder / "phase_noise.csv", offsets, sources, total, fitted)

    base = model.parameters(corner)
    params = dataclasses.replace(
        base, band_hz=bands, kf_hz=lsbs, latency_s=latency["latency_s"],
        register_cycles=latency["register_cycles"], decision_s=detector["decision_s"], meta_s=detector["meta_s"],
        detector_noise_s=detector["noise_s"], walk_s=walk, flicker_s=flicker_cycle, qlag_lagging=qlag,
        source=f"model bench at {corner}: bands, fine LSB, ISF, .noise, detector, latency and qlag from its "
               "block runs and the RTL; swing and trim threshold typed in")

    # block figures
    figure = bench.figures
    figure["band_coarse"] = coarse
    figure["band_fine"] = fine
    figure["band_ghz"] = band_hz / 1e9
    figure["kf_khz"] = band["kf"] / 1e3
    figure["band_fit_error_pct"] = anchor_error * 100
    figure["coarse_step_mhz"] = (bands[coarse + 1] - bands[coarse]) / 1e6
    figure["divider_delay_ps"] = band["divider_s"] * 1e12
    figure["tank_swing_v"] = band["swing_v"]
    figure["detector_lag_cycles"] = latency["lag"]
    figure["qlag_lagging"] = qlag
    figure["register_cycles"] = latency["register_cycles"]
    figure["code_path_ps"] = model.CODE_PATH_S[corner] * 1e12
    figure["logic_output_ps"] = latency["output_s"] * 1e12
    figure["fine_lsb_output_ps"] = (latency["output"]["rise_s"][0] + latency["output"]["fall_s"][0]) / 2 * 1e12
    figure["fine_msb_output_ps"] = max(latency["output"]["rise_s"][-1], latency["output"]["fall_s"][-1]) * 1e12
    figure["latency_ns"] = latency["latency_s"] * 1e9
    figure["decision_ps"] = detector["decision_s"] * 1e12
    figure["meta_window_ps"] = detector["meta_s"] * 1e12
    figure["detector_noise_fs"] = detector["noise_s"] * 1e15
    figure["detector_noise_measured"] = int(detector["noise_measured"])
    q_max = isf["charge"] / ISF_CHARGE_FRACTION
    figure["isf_rms"] = isf["differential"].rms * q_max
    figure["isf_dc"] = isf["differential"].dc * q_max
    figure["isf_tail_rms"] = isf["tail"].rms * q_max
    figure["isf_tail_dc_kicks"] = isf["tail"].dc * q_max
    figure["isf_tail_dc_kicks_error"] = isf["tail"].dc_error * q_max
    figure["isf_tail_dc"] = isf["tail_pushing"] * q_max
    figure["tail_pushing_mhz_per_ma"] = isf["tail_pushing"] / (2 * math.pi) / 1e9
    figure["isf_fit_residual"] = isf["differential"].residual / isf["differential"].rms
    at_1mhz = float(np.exp(np.interp(np.log(1e6), np.log(offsets), np.log(total))))
    figure["pn_1mhz_est_dbc"] = 10 * math.log10(at_1mhz)
    figure["flicker_corner_est_khz"] = flicker / white / 1e3 if white > 0 else math.inf
    figure["walk_fs"] = walk * 1e15
    figure["flicker_fs"] = flicker_cycle * 1e15
    figure["rj_free_running_est_ps"] = rj_free * 1e12

    # model rows
    cpu_fit = cpu_seconds()
    results = model_runs(params, seed=1)
    cpu_model = cpu_seconds() - cpu_fit
    sigma = results["sigma_e_s"]
    k_bb = fit.bang_bang_gain(sigma)
    figure["sigma_loop_ps"] = results["sigma_loop_s"] * 1e12
    figure["sigma_e_ps"] = sigma * 1e12
    figure["kbb_per_ps"] = k_bb * 1e-12
    figure["beta_lsb"] = results["beta_lsb"]
    figure["bw_linear_mhz"] = fit.linear_bandwidth(k_bb, results["beta_lsb"], lsbs[coarse], F_TARGET) / 1e6
    figure["dither_pp_ps"] = results["dither_pp_s"] * 1e12
    figure["rj_ps"] = results["rj_s"] * 1e12
    figure["bw_mhz"] = results["bw_hz"] / 1e6
    figure["peaking_db"] = results["peaking_db"]
    for tag in REF_JITTER_PS:
        if tag:
            figure[f"bw{tag}_mhz"] = results[f"bw{tag}_hz"] / 1e6
            figure[f"peaking{tag}_db"] = results[f"peaking{tag}_db"]
            figure[f"beta{tag}_lsb"] = results[f"beta_mean{tag}"]
    for end, tag in CLAMP_CASES:
        figure[f"{end}_lsb"] = REGISTERS[end] / 2 ** 14
        figure[f"bw_{end}{tag}_mhz"] = results[f"bw_{end}{tag}_hz"] / 1e6
        figure[f"peaking_{end}{tag}_db"] = results[f"peaking_{end}{tag}_db"]

    for name, value in figure.items():
        print(f"{name} = {value:.6g}")

    # cold starts last, so that a failed build of the logic leaves the other rows printed
    cpu_cold = cpu_seconds()
    slowest = cold_lock(params, bench.corner.folder / "cold")
    cpu_cold = cpu_seconds() - cpu_cold
    if slowest is None:
        print("cold_lock_failed = 1")
    else:
        print(f"lock_us = {slowest['lock_us']:.6g}")
        # the slowest start's steps, each as the time from reset release at which the sequencer leaves it
        print(f"cold_phase = {slowest['case'].removeprefix('cold_phase')}")
        if not slowest["steps_us"]:
            log(f"{slowest['case']}: the steps could not be read from STATUS (see cold/cocotb.log)")
        for step, end in slowest["steps_us"].items():
            print(f"cold_{step}_end_us = {end:.6g}")
        print(f"cold_band_searches = {slowest['searches']}")
        print(f"cold_hops = {slowest['hops']}")

    # log
    log(f"bands at fine 0 (GHz): " + " ".join(f"{value / 1e9:.4f}" for value in bands))
    log(f"probes (GHz): " + ", ".join(f"{code}: {value / 1e9:.4f}" for code, value in probes.items()))
    log(f"4.000 GHz at coarse {coarse}, fine {fine}; K_F {band['kf'] / 1e3:.2f} kHz a code")
    log(f"ISF kicks of {isf['charge'] * 1e15:.2f} fC (1 % of q_max with C_node from f0 and "
        f"{COIL_DIFFERENTIAL_H * 1e9:.1f} nH); differential ISF "
        + " ".join(f"{value:.3g}" for value in isf["differential"].coefficients * q_max))
    log("phase noise estimate (dBc/Hz), both tanks: " + ", ".join(
        f"{f / 1e6:g} MHz {10 * math.log10(value):.1f}" for f, value in zip(offsets, total) if 1e4 <= f <= 1e8))
    window_start_us = SETTLE_CYCLES / F_REF * 1e6
    for tag in REF_JITTER_PS:
        first, last = results[f"beta_read{tag}"]
        log(f"transfer{tag or ' (no REF jitter)'}: beta read {first:.4f} LSB at {window_start_us:.0f} us and "
            f"{last:.4f} at {(SETTLE_CYCLES + TRANSFER_CYCLES) / F_REF * 1e6:.0f} us; |H| dB "
            + " ".join(f"{f / 1e6:g}:{20 * math.log10(g):.2f}" for f, g in zip(results["tones_hz"], results[f"gains{tag}"])))
    output = latency["output"]
    log("fine bits from REF at the detector's pins, rise/fall (ps): " + ", ".join(
        f"f{k} {rise * 1e12:.0f}/{fall * 1e12:.0f}" for k, (rise, fall) in enumerate(zip(output["rise_s"],
                                                                                          output["fall_s"]))))
    log(f"logic output at its bridge {output['bridge_s'] * 1e12:.1f} ps after REF at the detector's pins")
    if not detector["noise_measured"]:
        log("the detector's added noise is not measured in this run (no aitq/detector.py), so it is left out")
    print(f"cpu_s_blocks = {cpu_blocks:.1f}")
    print(f"cpu_s_model = {cpu_model:.1f}")
    print(f"cpu_s_cold = {cpu_cold:.1f}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    log(f"wall {(time.monotonic() - started) / 60:.2f} min")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, measure.MeasureError, noise.NoiseError, fit.FitError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
