"""The bang-bang detector's decision point, metastability window and added noise at a corner."""

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from aitq import measure, sim

REF_PERIOD_NS = 8.0
EDGE_PS = 50.0
SOURCE_OHMS = 50
DUTIES = (0.5, 0.4, 0.6)

# sweeps in ps of DIV against REF at the sources, coarse then about the flip
# The flip sat at 22.5 to 42.5 ps at the sources at tt, ss and ff, so the coarse sweep starts at 0 on
# the same 5 ps grid and brackets it with the same pair of offsets.
COARSE_PS = np.linspace(0.0, 60.0, 13)
MEDIUM_PS = np.linspace(-3.0, 3.0, 13)
FINE_PS = np.linspace(-0.8, 0.8, 17)
# maximum step, finer about the flip where the regeneration is fitted
STEP_PS = 10.0
FINE_STEP_PS = 5.0
# The coarse sweep only finds the pair of 5 ps offsets about the flip for the next sweep, and a
# longer step moves the flip by thousandths of a ps.
COARSE_STEP_PS = 40.0

# e must sit this far inside the rails, 50 ps before the next rising REF edge at the pin
VALID_FRACTION = 0.2
SETUP_PS = 50.0

# regeneration fit, as fractions of the supply on the front end's output difference
GROW_LOW = 0.05
GROW_HIGH = 0.4

NOISE_LOW_HZ = 1e6
NOISE_HIGH_HZ = 1e12

# impulse sensitivity of the decision, injected at the front end's nodes
PROBED_NODES = ("sp", "sn", "xp", "xn", "tl", "divb")
SUPPLY_PORTS = ("vdd", "vss")
PROBE_CHARGE = 0.02e-15
PROBE_WIDTH_PS = 1.0
PROBE_SHIFT_PS = 0.01
# ps after the REF edge at the source, dense where the tail turns on and DIV crosses
PROBE_TIMES_PS = (-70, -40, -15, 10, 30, 50, 65, 80, 95, 110, 130, 160, 210)
PROBE_STEP_PS = 0.5
# The circuit rests at its operating point until the first injection, so the REF edge comes just
# after it. Every step before it costs as much as a step of the decision.
PROBE_EDGE_NS = 0.08
PROBE_END_NS = 0.68
BALANCE_SPAN_PS = 4.0
BALANCE_DECKS = 4
BALANCE_RUNS = 6
# the DIV shift's own response must reach this before the responses are read, in V
READ_LEVEL = 0.01


class DetectorError(measure.MeasureError):
    pass


@dataclass
class Sweep:
    """One cycle a row: DIV minus REF at the pins, e as read by the logic and the front end's timing."""
    offsets: np.ndarray
    decisions: np.ndarray
    valid: np.ndarray
    resolve: np.ndarray
    tau: np.ndarray
    deadline: float
    slope: float


# arithmetic

def decision_point(offsets, decisions):
    """Offset at which e flips, the midpoint of the two cycles about the flip.

    The cycles come in the order of the sweep, which runs from DIV early to DIV late or back. DIV
    early reads 1, so e must flip once, from 1 to 0 on the way up or from 0 to 1 on the way down.
    Near the flip the offsets at the pins need not change monotonically from cycle to cycle,
    because the front end's kickback moves the DIV edge by a fraction of a ps.
    """
    offsets = measure._vector("offsets", offsets)
    decisions = measure._vector("decisions", decisions)
    if offsets.size != decisions.size:
        raise DetectorError(f"{offsets.size} offsets but {decisions.size} decisions")
    if offsets.size < 2 or offsets[-1] == offsets[0]:
        raise DetectorError("offsets must be two or more, from one end of a sweep to the other")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise DetectorError("decisions must be 0 or 1")
    first = 1 if offsets[-1] > offsets[0] else 0
    flips = np.flatnonzero(decisions[:-1] != decisions[1:])
    if flips.size != 1 or decisions[0] != first or decisions[-1] != 1 - first:
        raise DetectorError(f"decisions {decisions.astype(int).tolist()} do not flip once from "
                            f"{first} to {1 - first}")
    k = flips[0]
    return float((offsets[k] + offsets[k + 1]) / 2)


def regeneration_tau(t, difference, low, high):
    """Time constant of exponential growth of |difference| between the levels low and high.

    Fitted by least squares to log |difference| over the first stretch where it climbs from low to high.
    """
    t, (difference,) = measure._waveform(t, difference=difference)
    low = measure._number("low", low)
    high = measure._number("high", high)
    if not 0 < low < high:
        raise DetectorError(f"levels {low} and {high} must be positive and increasing")
    size = np.abs(difference)
    above = np.flatnonzero(size >= high)
    if above.size == 0:
        raise DetectorError(f"the difference never reaches {high:.4g}")
    end = above[0]
    below = np.flatnonzero(size[:end] <= low)
    if below.size == 0:
        raise DetectorError(f"the difference is above {low:.4g} before it reaches {high:.4g}")
    start = below[-1] + 1
    if end - start < 3:
        raise DetectorError(f"only {end - start} points between {low:.4g} and {high:.4g}")
    slope = np.polyfit(t[start:end], np.log(size[start:end]), 1)[0]
    if slope <= 0:
        raise DetectorError("the difference does not grow")
    return float(1.0 / slope)


def metastability_window(offset, resolve, deadline, tau):
    """Width of the offset range that is still unresolved at deadline.

    A latch that resolves an input offset in resolve resolves a smaller one later by tau for each
    factor of e, so an offset of |offset|·exp(-(deadline - resolve)/tau) either side of the flip
    is still undecided at deadline.
    """
    offset = abs(measure._number("offset", offset))
    resolve = measure._number("resolve", resolve)
    deadline = measure._number("deadline", deadline)
    tau = measure._number("tau", tau)
    if offset == 0 or tau <= 0:
        raise DetectorError(f"offset {offset} and tau {tau} must be positive")
    if resolve >= deadline:
        return 2 * offset
    return float(2 * offset * math.exp(-(deadline - resolve) / tau))


def resolve_slope(offsets, resolve, point, least=3):
    """How much longer the front end takes for each factor of e closer to the flip: the slope of
    resolve time against -ln|offset - point|, fitted on each side of the flip, the larger of the two.

    The pair of cycles about the flip is left out, because the flip lies somewhere between them.
    """
    offsets = measure._vector("offsets", offsets)
    resolve = measure._vector("resolve", resolve)
    point = measure._number("point", point)
    if offsets.size != resolve.size:
        raise DetectorError(f"{offsets.size} offsets but {resolve.size} resolve times")
    distance = offsets - point
    early = np.flatnonzero(distance < 0)
    late = np.flatnonzero(distance > 0)
    if early.size == 0 or late.size == 0:
        raise DetectorError("the flip is not inside the offsets")
    sides = [early[:-1], late[1:]]
    slopes = []
    for side in sides:
        if side.size >= least:
            slope = np.polyfit(-np.log(np.abs(distance[side])), resolve[side], 1)[0]
            slopes.append(slope)
    if not slopes:
        raise DetectorError(f"fewer than {least} cycles on either side of the flip")
    # under 1 fs a factor of e is no growth at all
    if max(slopes) < 1e-15:
        raise DetectorError("resolve time does not grow toward the flip")
    return float(max(slopes))


def time_noise(frequency, density, tau, slope):
    """Rms time error of a sampler from its input-referred noise density (V²/Hz at each frequency),
    weighted by a single pole at the regeneration time constant, over the slope of its input (V/s)."""
    frequency, (density,) = measure._waveform(frequency, density=density)
    tau = measure._number("tau", tau)
    slope = abs(measure._number("slope", slope))
    if tau <= 0 or slope == 0:
        raise DetectorError(f"tau {tau} and slope {slope} must be positive")
    if np.any(density < 0) or frequency[0] <= 0:
        raise DetectorError("densities must be positive, at positive frequencies")
    # Most of the weight lies near 1/(2 pi tau). A band that stops short of it would read low.
    if frequency[-1] < 10 / (2 * math.pi * tau) or frequency[0] > 0.01 / (2 * math.pi * tau):
        raise DetectorError(f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the front end's band")
    weighted = density / (1 + (2 * math.pi * frequency * tau) ** 2)
    variance = np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(frequency))
    return float(math.sqrt(variance) / slope)


def read_time(t, response, level):
    """First time at which |response| reaches level."""
    t, (response,) = measure._waveform(t, response=response)
    level = measure._number("level", level)
    if level <= 0:
        raise DetectorError(f"level {level} must be positive")
    above = np.flatnonzero(np.abs(response) >= level)
    if above.size == 0:
        raise DetectorError(f"the response never reaches {level:.4g}")
    return float(t[above[0]])


def time_varying_noise(times, sensitivities, densities):
    """Rms time error of a decision from white channel noise that changes along the clock edge.

    sensitivities holds, for each device, the shift of the decision point in seconds for each
    coulomb its channel carries at each time, and densities its one-sided current noise density in
    A²/Hz at the same times. White noise of density S gives a variance of S/2 times the integral of
    the squared sensitivity, summed over the devices.
    """
    times = measure._vector("times", times)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise DetectorError("times must be two or more and increasing")
    if not sensitivities or set(sensitivities) != set(densities):
        raise DetectorError("sensitivities and densities must name the same devices")
    variance = 0.0
    for device, sensitivity in sensitivities.items():
        sensitivity = measure._vector(f"sensitivity of {device}", sensitivity, times.size)
        density = measure._vector(f"density of {device}", densities[device], times.size)
        if np.any(density < 0):
            raise DetectorError(f"the noise density of {device} is negative")
        weighted = 0.5 * density * sensitivity ** 2
        variance += float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(times)))
    return math.sqrt(variance)


def _subckt(netlist, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", netlist)
    if not found:
        raise DetectorError(f"the netlist holds no {name} subcircuit")
    return found.group(1).split(), found.group(2)


def probed_subckt(netlist, nodes, name="bbpd"):
    """The subcircuit name renamed to name_probed, with the internal nodes as extra ports."""
    ports, body = _subckt(netlist, name)
    for node in nodes:
        if node in ports or not re.search(rf"(?m)^\s*x\S*\s.*\b{node}\b", body):
            raise DetectorError(f"{node} is not an internal node of {name}")
    return f".subckt {name}_probed {' '.join([*ports, *nodes])}\n{body}.ends\n"


def channel_devices(netlist, nodes, name="bbpd"):
    """Kit transistors of the subcircuit whose drain and source lie on the nodes or the supplies,
    one at least on the nodes, as name: (drain, source, kit model)."""
    _, body = _subckt(netlist, name)
    devices = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[5] not in sim.KIT_MOS:
            continue
        drain, source = fields[1], fields[3]
        ends = {drain, source}
        if ends & set(nodes) and ends <= set(nodes) | set(SUPPLY_PORTS):
            devices[fields[0].lower()] = (drain, source, fields[5])
    if not devices:
        raise DetectorError(f"no transistor of {name} lies on {', '.join(nodes)}")
    return devices


def read_sweep(t, ref, div, e, sp, sn, divb, cycles, duty, vdd, skip=0):
    """A sweep's cycles from its waveforms: REF and DIV at the pins, e, the front end's outputs and divb.

    The first skip cycles are left out of what is returned.
    """
    t, (ref, div, e, sp, sn, divb) = measure._waveform(t, ref=ref, div=div, e=e, sp=sp, sn=sn, divb=divb)
    half = vdd / 2
    ref_up = measure.crossings(t, ref, half, "rise")
    ref_down = measure.crossings(t, ref, half, "fall")
    div_up = measure.crossings(t, div, half, "rise")
    if ref_up.size != cycles + 1 or div_up.size != cycles:
        raise DetectorError(f"{ref_up.size} REF and {div_up.size} DIV edges at the pins, "
                           f"not {cycles + 1} and {cycles}")
    offsets = div_up - ref_up[:-1]
    if offsets[-1] == offsets[skip]:
        raise DetectorError("DIV does not move against REF over the sweep")

    period = np.median(np.diff(ref_up))
    high = np.median(ref_down[ref_down > ref_up[0]][:cycles] - ref_up[:cycles])
    if abs(high / period - duty) > 0.02:
        raise DetectorError(f"REF is high {high / period:.3f} of a period at the pin, not {duty}")

    decisions, valid, resolve, tau = [], [], [], []
    for k in range(skip, cycles):
        read_at = ref_up[k + 1] - SETUP_PS * 1e-12
        level = np.interp(read_at, t, e)
        decisions.append(1 if level > half else 0)
        valid.append(abs(level - half) > (0.5 - VALID_FRACTION) * vdd)

        # front end from this REF edge to the next falling one
        inside = (t >= ref_up[k]) & (t <= ref_up[k] + high)
        difference = sp[inside] - sn[inside]
        crossed = np.flatnonzero(np.abs(difference) >= half)
        resolve.append(t[inside][crossed[0]] - ref_up[k] if crossed.size else np.inf)
        try:
            tau.append(regeneration_tau(t[inside], difference, GROW_LOW * vdd, GROW_HIGH * vdd))
        except DetectorError:
            tau.append(np.nan)

    # slope of the differential input where div and divb cross, from the cycles about the middle
    slopes = []
    for k in (cycles // 2 - 1, cycles // 2, cycles // 2 + 1):
        near = (t > div_up[k] - 100e-12) & (t < div_up[k] + 100e-12)
        gap = div[near] - divb[near]
        cross = np.flatnonzero((gap[:-1] < 0) & (gap[1:] >= 0))
        if cross.size != 1:
            raise DetectorError(f"div and divb cross {cross.size} times on DIV edge {k}")
        j = cross[0]
        tn = t[near]
        slopes.append((gap[j + 1] - gap[j]) / (tn[j + 1] - tn[j]))
    return Sweep(offsets[skip:], np.array(decisions), np.array(valid), np.array(resolve), np.array(tau),
                 float(high), float(np.median(slopes)))


# decks

def _pwl(name, edges_ns, high_ns, vdd):
    rise = EDGE_PS * 1e-3
    points = ["0 0"]
    for edge in edges_ns:
        start = edge - rise / 2
        points += [f"{start:.7f}n 0", f"{start + rise:.7f}n {vdd:g}",
                   f"{start + high_ns:.7f}n {vdd:g}", f"{start + high_ns + rise:.7f}n 0"]
    return f"v{name}src {name}src 0 pwl({' '.join(points)})\nr{name} {name}src {name}in {SOURCE_OHMS}"


def _held(div_source):
    """The detector alone, REF held high and DIV from a DC source. These decks have no kit buffer at
    the inputs, since a buffer would add its own noise."""
    return f"""
vdd vdd 0 {{vdd}}
vref ref 0 {{vdd}}
vdiv div 0 {div_source}
xdut ref div e vdd 0 bbpd
"""


class Detector:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.runs = 0

    def _run(self, name, body, stdcells=False):
        log = self.corner.run(name, self.corner.deck(f"aitq detector {name}", body, stdcells=stdcells))
        self.runs += 1
        return log

    def sweep(self, name, offsets_ps, duty, step_ps=STEP_PS):
        """One transient, DIV stepped past REF by offsets_ps at the sources, one offset a cycle."""
        # The first cycle starts from the operating point and reads differently, so it is repeated.
        offsets_ps = [offsets_ps[0], *offsets_ps]
        cycles = len(offsets_ps)
        ref_ns = [1.0 + k * REF_PERIOD_NS for k in range(cycles + 1)]
        div_ns = [edge + offset * 1e-3 for edge, offset in zip(ref_ns, offsets_ps)]
        high_ns = duty * REF_PERIOD_NS
        body = f"""
vdd vdd 0 {{vdd}}
vdut vdut 0 {{vdd}}
{_pwl('ref', ref_ns, high_ns, self.vdd)}
{_pwl('div', div_ns, REF_PERIOD_NS / 2, self.vdd)}
xrefbuf ref refin vdd 0 sg13g2_buf_2
xdivbuf div divin vdd 0 sg13g2_buf_1
xdut ref div e vdut 0 bbpd
xload e_out e vdd 0 sg13g2_buf_1
* Default tolerances stopped some runs at a REF breakpoint with a time step too small.
.option reltol=1e-4 chgtol=1e-16
.control
set numdgt=15
tran {step_ps}p {ref_ns[-1] + 0.5:.4f}n 0 {step_ps}p
wrdata {name}.txt v(ref) v(div) v(e) v(xdut.sp) v(xdut.sn) v(xdut.divb)
meas tran ipower avg i(vdut) from=1n to={ref_ns[-1]:.4f}n
.endc
"""
        values = sim.measures(self._run(name, body, stdcells=True))
        if "ipower" not in values:
            raise sim.SimError(f"{name}: the supply current was not measured")
        t, signals = sim.read_wrdata(self.corner.folder / name / f"{name}.txt", 6)
        # points that repeat a breakpoint's time
        keep = np.concatenate(([True], np.diff(t) > 0))
        t, signals = t[keep], [signal[keep] for signal in signals]
        return read_sweep(t, *signals, cycles, duty, self.vdd, skip=1), -values["ipower"] * self.vdd

    def duty(self, duty, coarse_ps):
        """Decision point, hysteresis and metastability window at one REF duty, from the source offset
        of the flip. The fine sweep runs both ways, because the latch can favour its last decision."""
        tag = f"d{round(duty * 100)}"
        medium, power = self.sweep(f"medium_{tag}", coarse_ps + MEDIUM_PS, duty)
        flip_ps = self.flip_source(medium, coarse_ps + MEDIUM_PS)
        up, _ = self.sweep(f"up_{tag}", flip_ps + FINE_PS, duty, FINE_STEP_PS)
        down, _ = self.sweep(f"down_{tag}", flip_ps + FINE_PS[::-1], duty, FINE_STEP_PS)
        point_up = decision_point(up.offsets, up.decisions)
        point_down = decision_point(down.offsets, down.decisions)
        point = (point_up + point_down) / 2

        flips = [self.flip_figures(up, point_up), self.flip_figures(down, point_down)]
        worst = max(flips, key=lambda flip: flip["window"])
        invalid = np.concatenate([sweep.offsets[~sweep.valid] for sweep in (medium, up, down)])
        if invalid.size:
            step = float(np.median(np.abs(np.diff(up.offsets))))
            worst["window"] = max(worst["window"], float(np.ptp(invalid)) + step)
        return {"decision": point, "hysteresis": point_up - point_down, **worst,
                "invalid": int(invalid.size), "slope": up.slope, "power": power,
                "flip_source_ps": (self.flip_source(up, flip_ps + FINE_PS)
                                   + self.flip_source(down, flip_ps + FINE_PS[::-1])) / 2}

    @staticmethod
    def flip_figures(sweep, point):
        """Regeneration and metastability window about the flip of one fine sweep."""
        # Near the flip the DIV edge comes while the latch regenerates and the two fight, so the
        # resolve time grows faster toward the flip than the small-signal growth alone would say.
        # The window uses the slope of resolve time against the offset.
        k = int(np.flatnonzero(sweep.decisions[:-1] != sweep.decisions[1:])[0])
        taus = sweep.tau[k:k + 2][np.isfinite(sweep.tau[k:k + 2])]
        if taus.size == 0:
            raise DetectorError("no regeneration was fitted in the two cycles about the flip")
        tau = float(np.max(taus))
        tau_resolve = resolve_slope(sweep.offsets, sweep.resolve, point)
        nearest = k if sweep.resolve[k] >= sweep.resolve[k + 1] else k + 1

        # the SR latch and the retiming flop's setup take their share before the falling REF edge
        deadline = sweep.deadline - SETUP_PS * 1e-12
        window = metastability_window(sweep.offsets[nearest] - point, sweep.resolve[nearest], deadline,
                                      max(tau_resolve, tau))
        return {"window": window, "tau": tau, "tau_resolve": tau_resolve,
                "resolve": float(sweep.resolve[nearest])}

    def _probe_runs(self, name, source_ps, runs, devices, end_ns=None):
        """One deck of short transients about a single REF edge, DIV at source_ps at the sources.
        Each run sets the deck's parameters (shift, tinj and the charges q_NODE) and writes the front
        end's output difference, the base run the channel noise densities too."""
        netlist = self.corner.netlist.read_text()
        rise_ns = EDGE_PS * 1e-3
        div_ns = PROBE_EDGE_NS + source_ps * 1e-3
        probes = "\n".join(f"iprobe_{node} 0 p_{node} pulse(0 {{q_{node} / {PROBE_WIDTH_PS}p}} "
                            f"{{tinj}} 0.01p 0.01p {PROBE_WIDTH_PS}p 1)" for node in PROBED_NODES)
        ports = " ".join(f"p_{node}" for node in PROBED_NODES)
        charges = " ".join(f"q_{node}=0" for node in PROBED_NODES)
        sids = " ".join(f"@n.xdut.{device}.n{model}[sid]" for device, (_, _, model) in devices.items())
        control = []
        for run, changes in runs:
            settings = {"shift": "0", "tinj": "0", **{f"q_{node}": "0" for node in PROBED_NODES}, **changes}
            control += [f"alterparam {key}={value}" for key, value in settings.items()]
            # The device vectors go stale after a reset unless they are saved again.
            densities = f" {sids}" if run == "base" else ""
            control += ["reset", f"save v(p_sp) v(p_sn){densities}",
                        f"tran {PROBE_STEP_PS}p {end_ns or PROBE_END_NS:.4f}n 0 {PROBE_STEP_PS}p",
                        f"wrdata {run}.txt v(p_sp)-v(p_sn){densities}"]
        body = probed_subckt(netlist, PROBED_NODES) + f"""
.param shift=0 tinj=0 {charges}
vdd vdd 0 {{vdd}}
vdut vdut 0 {{vdd}}
vrefsrc refsrc 0 pwl(0 0 {PROBE_EDGE_NS - rise_ns / 2:.7f}n 0 {PROBE_EDGE_NS + rise_ns / 2:.7f}n {self.vdd:g})
rref refsrc refin {SOURCE_OHMS}
vdivsrc divsrc 0 pwl(0 0 {{{div_ns - rise_ns / 2:.7f}n + shift}} 0 {{{div_ns + rise_ns / 2:.7f}n + shift}} {self.vdd:g})
rdiv divsrc divin {SOURCE_OHMS}
xrefbuf ref refin vdd 0 sg13g2_buf_2
xdivbuf div divin vdd 0 sg13g2_buf_1
xdut ref div e vdut 0 {ports} bbpd_probed
xload e_out e vdd 0 sg13g2_buf_1
{probes}
* The probe charges are a few hundred electrons, far under the default charge tolerance.
.option reltol=1e-5 chgtol=1e-19 abstol=1e-14
.control
set numdgt=15
{chr(10).join(control)}
.endc
"""
        self._run(name, body, stdcells=True)
        folder = self.corner.folder / name
        results = {}
        for run, _ in runs:
            t, signals = sim.read_wrdata(folder / f"{run}.txt", 1 + len(devices) if run == "base" else 1)
            keep = np.concatenate(([True], np.diff(t) > 0))
            results[run] = (t[keep], [signal[keep] for signal in signals])
        return results

    def _moved(self, results, run):
        """The difference a run leaves against the base run, on the base run's time points."""
        t, (base, *_) = results["base"]
        t_run, (signal,) = results[run]
        return np.interp(t, t_run, signal) - base

    def balance(self, source_ps, devices):
        """DIV at the sources where the single-edge deck's decision flips, within BALANCE_SPAN_PS of
        source_ps.

        The deck starts from the operating point, so its flip lies a few ps from the sweeps'. We
        narrow it down by the sign of the output difference at the end of each run. After the first
        deck the two ends are the last deck's bracket, whose signs are known, so they are not rerun."""
        low, high = source_ps - BALANCE_SPAN_PS, source_ps + BALANCE_SPAN_PS
        ends = None
        for step in range(BALANCE_DECKS):
            offsets = np.linspace(low, high, BALANCE_RUNS)
            indices = range(BALANCE_RUNS) if ends is None else range(1, BALANCE_RUNS - 1)
            runs = [(f"at{index}", {"shift": f"{offsets[index] - source_ps:.6f}p"}) for index in indices]
            results = self._probe_runs(f"aperture_balance{step}", source_ps, runs, devices)
            signs = [np.sign(results[run][1][0][-1]) for run, _ in runs]
            signs = np.array(signs if ends is None else [ends[0], *signs, ends[1]])
            flips = np.flatnonzero(signs[:-1] != signs[1:])
            if flips.size != 1:
                raise DetectorError(f"the single-edge deck's decisions {signs.tolist()} do not flip once "
                                    f"between {low:.3f} and {high:.3f} ps")
            low, high = offsets[flips[0]], offsets[flips[0] + 1]
            ends = signs[flips[0]], signs[flips[0] + 1]
        return (low + high) / 2

    def aperture(self, source_ps):
        """Added noise referred to time from the impulse sensitivity of the decision, an estimate.

        With DIV at the flip, we inject a small charge into each front-end node at a series of times
        along the REF edge and compare the output difference it leaves with the one a small DIV shift
        leaves. That gives each node's sensitivity in seconds of DIV timing for each coulomb. Each
        transistor's channel noise along the same edge comes from the kit model (sid), so the noise
        is weighted only while the decision is sensitive to it.
        """
        netlist = self.corner.netlist.read_text()
        devices = channel_devices(netlist, PROBED_NODES)
        source_ps = self.balance(source_ps, devices)
        results = self._probe_runs("aperture_base", source_ps, [("base", {}), ("shift", {"shift": f"{PROBE_SHIFT_PS}p"})],
                                   devices)
        t, (base, *densities) = results["base"]
        density_times = t
        moved = self._moved(results, "shift")
        read_at = read_time(t, moved, READ_LEVEL)
        # The metastable state sits a few tens of mV off zero, because divb is not a copy of DIV.
        if abs(np.interp(read_at, t, base)) > GROW_LOW * self.vdd:
            raise DetectorError(f"the base run has left balance by the read time ({np.interp(read_at, t, base):.3g} V)")
        per_second = np.interp(read_at, t, moved) / (PROBE_SHIFT_PS * 1e-12)

        # injections, each run only as long as the read time
        runs = [("base", {})]
        for node in PROBED_NODES:
            for index, time_ps in enumerate(PROBE_TIMES_PS):
                runs.append((f"{node}_{index}", {f"q_{node}": f"{PROBE_CHARGE:g}",
                                                 "tinj": f"{PROBE_EDGE_NS * 1e3 + time_ps:g}p"}))
        results = self._probe_runs("aperture", source_ps, runs, devices, end_ns=read_at * 1e9 + 0.01)
        t, (base, *_) = results["base"]

        times = PROBE_EDGE_NS * 1e-9 + np.array(PROBE_TIMES_PS) * 1e-12
        node_sensitivity = {node: np.array([np.interp(read_at, t, self._moved(results, f"{node}_{index}"))
                                            for index in range(len(PROBE_TIMES_PS))]) / PROBE_CHARGE / per_second
                            for node in PROBED_NODES}

        # a channel carries charge from drain to source, and the supplies take none
        zero = np.zeros(times.size)
        sensitivities, density_at = {}, {}
        for (device, (drain, source, _)), density in zip(devices.items(), densities):
            sensitivities[device] = node_sensitivity.get(source, zero) - node_sensitivity.get(drain, zero)
            density_at[device] = np.interp(times + 0.5 * PROBE_WIDTH_PS * 1e-12, density_times, density)
        return time_varying_noise(times, sensitivities, density_at)

    @staticmethod
    def flip_source(sweep, sources_ps):
        """Source offset of the flip, so that the next sweep can centre on it."""
        decision_point(sweep.offsets, sweep.decisions)
        k = int(np.flatnonzero(sweep.decisions[:-1] != sweep.decisions[1:])[0])
        return float((sources_ps[k] + sources_ps[k + 1]) / 2)

    def noise(self, tau, slope):
        """Added noise referred to time, an estimate.

        ngspice devices are silent in transient, so we take .noise at the front end's balance point
        with ref high, refer the output noise to the differential input through the AC gain there,
        weight it by a single pole at the regeneration time constant and divide by the slope of the
        input at the flip. At that point the tail is fully on and the input pair sits in triode, as it
        does when a late DIV edge decides, so the input gain is low and the estimate errs high.
        """
        name = "balance"
        body = _held("{vdd/2}") + f""".control
dc vdiv {0.3 * self.vdd:.4f} {0.7 * self.vdd:.4f} 0.1m
let gap = v(div) - v(xdut.divb)
meas dc vtrip when gap=0 cross=1
.endc
"""
        values = sim.measures(self._run(name, body))
        if "vtrip" not in values:
            raise sim.SimError(f"{name}: the inverter's trip point was not found")
        trip = values["vtrip"]

        name = "noise"
        node = self.vdd - 0.25
        body = _held(f"dc {trip:.9f} ac 1") + f""".nodeset v(xdut.sp)={node:.4f} v(xdut.sn)={node:.4f}
.control
op
let split = abs(v(xdut.sp) - v(xdut.sn))
print split
noise v(xdut.sp, xdut.sn) vdiv dec 20 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}
setplot noise1
wrdata noise.txt onoise_spectrum
ac dec 20 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}
let gain = (v(xdut.sp) - v(xdut.sn)) / (v(div) - v(xdut.divb))
wrdata gain.txt mag(gain)
.endc
"""
        split = sim.measures(self._run(name, body)).get("split")
        if split is None or split > 0.01:
            raise sim.SimError(f"{name}: the front end is not at balance (outputs {split} V apart)")
        frequency, (output,) = sim.read_wrdata(self.corner.folder / name / "noise.txt", 1)
        gain_frequency, (gain,) = sim.read_wrdata(self.corner.folder / name / "gain.txt", 1)
        if gain_frequency.size != frequency.size or not np.allclose(gain_frequency, frequency, rtol=1e-6):
            raise sim.SimError(f"{name}: the noise and gain frequencies differ")
        density = (output / gain) ** 2
        return time_noise(frequency, density, tau, slope), float(np.sqrt(np.interp(1 / (2 * math.pi * tau), frequency, density)))


def summary(results, nominal=0.5):
    """Figures for the model from the results at each REF duty: the decision point at the nominal
    duty, and the widest metastability window, largest hysteresis and slowest regeneration of all."""
    if nominal not in results:
        raise DetectorError(f"no result at the nominal duty {nominal}")
    for duty, result in results.items():
        for key in ("decision", "hysteresis", "window", "tau"):
            measure._number(f"{key} at duty {duty}", result.get(key))
    return {"decision": results[nominal]["decision"],
            "hysteresis": max((result["hysteresis"] for result in results.values()), key=abs),
            "window": max(result["window"] for result in results.values()),
            "tau": max(result["tau"] for result in results.values())}


def characterise(corner, duties=DUTIES, balance=True):
    """The detector at a corner, in seconds: the decision point (DIV minus REF at the pins where e
    flips), hysteresis, metastability window, regeneration time constant and added noise (an
    estimate from the impulse sensitivity, with the balance-point estimate under "noise_balance"
    unless balance is false), with the results at each REF duty under "duties". Each duty costs about
    40 s of CPU at ss and the noise about 2 minutes, so a bench short of time can ask for
    duties=(0.5,)."""
    detector = Detector(corner)
    coarse, _ = detector.sweep("coarse", COARSE_PS, 0.5, COARSE_STEP_PS)
    coarse_ps = detector.flip_source(coarse, COARSE_PS)
    results = {duty: detector.duty(duty, coarse_ps) for duty in duties}
    figures = summary(results)
    nominal = results[0.5]
    # The growth fit and the resolve-time slope can differ several times over near the flip. The
    # shorter one widens the noise band, so the estimate takes it.
    band_tau = min(nominal["tau"], nominal["tau_resolve"])
    if balance:
        figures["noise_balance"], figures["density"] = detector.noise(band_tau, nominal["slope"])
    figures["noise"] = detector.aperture(nominal["flip_source_ps"])
    figures["slope"] = nominal["slope"]
    figures["duties"] = results
    figures["runs"] = detector.runs
    return figures


def main():
    corner = sim.Corner()
    print(f"# corner {corner.name}: bbpd on transistors, REF {REF_PERIOD_NS} ns through kit buffers", file=sys.stderr)
    figures = characterise(corner)
    for duty, result in figures["duties"].items():
        tag = f"d{round(duty * 100)}"
        print(f"decision_{tag}_ps = {result['decision'] * 1e12:.3f}")
        print(f"window_{tag}_ps = {result['window'] * 1e12:.3e}")
        print(f"tau_{tag}_ps = {result['tau'] * 1e12:.3f}")
        print(f"tau_resolve_{tag}_ps = {result['tau_resolve'] * 1e12:.3f}")
        print(f"hysteresis_{tag}_ps = {result['hysteresis'] * 1e12:.3f}")
        print(f"resolve_{tag}_ps = {result['resolve'] * 1e12:.2f}")
        print(f"invalid_{tag} = {result['invalid']}")
        print(f"power_{tag}_uw = {result['power'] * 1e6:.2f}")
    print(f"decision_ps = {figures['decision'] * 1e12:.3f}")
    print(f"hysteresis_ps = {figures['hysteresis'] * 1e12:.3f}")
    print(f"window_ps = {figures['window'] * 1e12:.3e}")
    print(f"slope_mv_per_ps = {figures['slope'] * 1e-9:.2f}")
    print(f"input_noise_nv_rthz = {figures['density'] * 1e9:.3f}")
    # estimates: ngspice devices are silent in transient
    print(f"added_noise_balance_est_fs = {figures['noise_balance'] * 1e15:.2f}")
    print(f"added_noise_est_fs = {figures['noise'] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
