#!/usr/bin/env python3
"""DCO bench: frequency against coarse and fine code, band overlap, fine steps and oxide voltage."""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aitq import sim

COARSE_CODES = range(32)
FINE_TOP = 511
FINE_STEPS = [0, 1, 255, 256, 510, 511]

# tail mirror input, as tail_dac will sink it
TAIL_UA = 125
TAIL_MAX_UA = 150

# Stand-in for each tank node's later load (div2_cml input or dummy 15 fF, peak_det 10 fF,
# two AC-coupled clkbuf inputs 2 x 10 fF), drawn as a 40 fF MIM.
LOAD_MIM = "w=5.16u l=5.16u"

# run timing (ns)
KICK_NS = 0.6
COARSE_START_NS = 3.0
COARSE_STOP_NS = 5.1
COARSE_PERIODS = 6
FINE_START_NS = 4.0
FINE_STOP_NS = 8.2
FINE_PERIODS = 16
OXIDE_START_NS = 7.0
OXIDE_STOP_NS = 10.0
SETTLED_START_NS = 9.0
SETTLED_STOP_NS = 12.0
SETTLED_PERIODS = 10

STEPS_PER_CYCLE = 50


def step_ps(hertz):
    return 1e12 / (STEPS_PER_CYCLE * hertz)


def guess_hertz(coarse):
    """An upper guess of a band's top frequency at any corner, for the time step alone."""
    return (3.65 + 0.8 * coarse / 31) * 1.06e9


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def testbench(corner, tail_ua):
    """The DCO with its tail mirror input, code buffers, tank loads and a start-up kick."""
    vdd = corner.vdd
    lines = [f'.include "{sim.ROOT / "spice" / "qdco.spice"}"',
             "vdd vdd 0 {vdd}",
             f"ibias vdd vbt dc {tail_ua}u",
             "xdiode vbt vbt 0 0 sg13_lv_nmos w=10u l=0.5u"]

    # codes through kit buffers
    for k in range(5):
        lines.append(f"vc{k} cs{k} 0 dc 0")
        lines.append(f"xbc{k} cb{k} cs{k} vdd 0 sg13g2_buf_1")
    for k in range(9):
        lines.append(f"vf{k} fs{k} 0 dc 0")
        lines.append(f"xbf{k} fb{k} fs{k} vdd 0 sg13g2_buf_1")

    coarse_pins = " ".join(f"cb{k}" for k in range(4, -1, -1))
    fine_pins = " ".join(f"fb{k}" for k in range(8, -1, -1))
    lines.append(f"xdco i_p i_n q_p q_n {coarse_pins} {fine_pins} vbt vdd 0 qdco")
    for node in ("i_p", "i_n", "q_p", "q_n"):
        lines.append(f"xload_{node} {node} 0 cap_cmim {LOAD_MIM}")

    # The kick starts both tanks in the Q-lagging mode, so the run skips the slow build-up from noise.
    lines.append(f"bkick_i i_p i_n i=1.5m*sin(2*pi*4e9*time)*(time<{KICK_NS}n)")
    lines.append(f"bkick_q q_p q_n i=-1.5m*cos(2*pi*4e9*time)*(time<{KICK_NS}n)")
    lines.append(".options method=trap")
    return "\n".join(lines)


def set_code(corner, source, code, width):
    return [f"alter {source}{k} dc = {corner.vdd * bit}" for k, bit in enumerate(bits(code, width))]


def frequency_measures(tag, start_ns, periods):
    """Frequency over whole periods, printed in full because a meas line keeps seven digits."""
    return [f"meas tran {tag}_a when vi=0 rise=1 td={start_ns}n",
            f"meas tran {tag}_b when vi=0 rise={periods + 1} td={start_ns}n",
            f"let {tag}_hz = {periods} / ({tag}_b - {tag}_a)",
            f"print {tag}_hz"]


def window_measures(tag, start_ns, stop_ns):
    """Tank swing and the Q delay behind I in one window."""
    return [f"meas tran {tag}_max max v(i_p) from={start_ns}n to={stop_ns}n",
            f"meas tran {tag}_min min v(i_p) from={start_ns}n to={stop_ns}n",
            f"meas tran {tag}_lag trig vi val=0 rise=1 td={start_ns}n targ vq val=0 rise=1 td={start_ns}n"]


def coarse_deck(corner, codes, title):
    """Two runs a coarse code, with the fine code at 0 and at 511.

    Each code gets its own start, because a fine step of 511 in a running tank rings for several ns.
    """
    body = [testbench(corner, TAIL_UA), ".control", "set numdgt = 12", "save v(i_p) v(i_n) v(q_p) v(q_n)"]
    for code in codes:
        body += set_code(corner, "vc", code, 5)
        for end, fine in (("lo", 0), ("hi", FINE_TOP)):
            tag = f"c{code}{end}"
            body += set_code(corner, "vf", fine, 9)
            body.append(f"tran {step_ps(guess_hertz(code)):.4g}p {COARSE_STOP_NS}n")
            body += ["let vi = v(i_p) - v(i_n)", "let vq = v(q_p) - v(q_n)"]
            body += frequency_measures(tag, COARSE_START_NS, COARSE_PERIODS)
            body += window_measures(tag, COARSE_START_NS, COARSE_STOP_NS)
            body.append("destroy all")
    body.append(".endc")
    return corner.deck(title, "\n".join(body), stdcells=True), 2 * COARSE_STOP_NS * len(codes)


def fine_deck(corner, band, top_hertz, target_codes):
    """One run a fine code, all alike up to the code, so the start-up drift cancels in each step.

    A last, longer run checks the code for 4.000 GHz and takes the settled tank swing there.
    """
    body = [testbench(corner, TAIL_UA), ".control", "set numdgt = 12", "save v(i_p) v(i_n) v(q_p) v(q_n)"]
    body += set_code(corner, "vc", band, 5)
    for code in FINE_STEPS:
        body += set_code(corner, "vf", code, 9)
        body.append(f"tran {step_ps(top_hertz):.4g}p {FINE_STOP_NS}n")
        body += ["let vi = v(i_p) - v(i_n)"]
        body += frequency_measures(f"f{code}", FINE_START_NS, FINE_PERIODS)
        body.append("destroy all")

    coarse, fine = target_codes
    body += set_code(corner, "vc", coarse, 5) + set_code(corner, "vf", fine, 9)
    body.append(f"tran {step_ps(guess_hertz(coarse)):.4g}p {SETTLED_STOP_NS}n")
    body += ["let vi = v(i_p) - v(i_n)", "let vq = v(q_p) - v(q_n)"]
    body += frequency_measures("target", SETTLED_START_NS, SETTLED_PERIODS)
    body += window_measures("target", SETTLED_START_NS, SETTLED_STOP_NS)
    body.append(".endc")
    span = FINE_STOP_NS * len(FINE_STEPS) + SETTLED_STOP_NS
    return corner.deck("dco fine steps", "\n".join(body), stdcells=True), span


# hierarchy, for the oxide check

def read_subcircuits(paths):
    """Every .subckt in the files and what they include: name to (ports, instance lines)."""
    cells, seen = {}, set()

    def read(path):
        path = Path(path).resolve()
        if path in seen or not path.exists():
            return
        seen.add(path)
        text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
        current = None
        for raw in text.splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".include":
                read(path.parent / words[1].strip("'\""))
            elif head == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = cells.setdefault(words[1].lower(), (ports, []))[1]
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                current.append([word.lower() for word in words if "=" not in word])

    for path in paths:
        read(path)
    return cells


def mos_terminals(cells, cell, nets, prefix):
    """(drain, gate, source, bulk) node names of every kit MOS under one instance."""
    ports, instances = cells[cell]
    found = []
    for words in instances:
        name, connections, model = words[0], words[1:-1], words[-1]

        def net(node):
            if node in ("0", "gnd"):
                return "0"
            return nets.get(node, f"{prefix}.{node}")

        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found.append(tuple(net(node) for node in connections[:4]))
        elif model in cells:
            inner = dict(zip(cells[model][0], (net(node) for node in connections)))
            found += mos_terminals(cells, model, inner, f"{prefix}.{name}")
    return found


def oxide_deck(corner):
    """Top band and fine code 0 at the highest tail current: every gate-to-terminal voltage."""
    cells = read_subcircuits([sim.ROOT / "spice" / "qdco.spice", corner.netlist, sim.STDCELLS])
    if "qdco" not in cells:
        raise sim.SimError("qdco not found for the oxide check")
    ports = cells["qdco"][0]
    pins = (["i_p", "i_n", "q_p", "q_n"] + [f"cb{k}" for k in range(4, -1, -1)]
            + [f"fb{k}" for k in range(8, -1, -1)] + ["vbt", "vdd", "0"])
    devices = mos_terminals(cells, "qdco", dict(zip(ports, pins)), "xdco")
    if len(devices) < 20:
        raise sim.SimError(f"only {len(devices)} devices found under qdco")

    pairs = sorted({(gate, other) for drain, gate, source, bulk in devices
                    for other in (drain, source, bulk) if other != gate})

    def volts(node):
        return "0" if node == "0" else f"v({node})"

    saves = sorted({node for pair in pairs for node in pair if node != "0"})
    body = [testbench(corner, TAIL_MAX_UA), ".control", "save " + " ".join(f"v({n})" for n in saves)]
    body += set_code(corner, "vc", COARSE_CODES[-1], 5)
    body.append(f"tran {step_ps(guess_hertz(COARSE_CODES[-1])):.4g}p {OXIDE_STOP_NS}n")
    for index, (gate, other) in enumerate(pairs):
        body.append(f"let ox{index} = abs({volts(gate)} - {volts(other)})")
        body.append(f"meas tran oxide{index} max ox{index} from={OXIDE_START_NS}n to={OXIDE_STOP_NS}n")
    body.append(".endc")
    return corner.deck("dco oxide", "\n".join(body), stdcells=True), OXIDE_STOP_NS, pairs, len(devices)


def main():
    corner = sim.Corner()
    clock = time.monotonic()
    simulated_ns = 0.0

    # coarse sweep in two halves, oxide run behind them
    halves = [list(COARSE_CODES)[:17], list(COARSE_CODES)[17:]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = []
        for index, codes in enumerate(halves):
            deck, span = coarse_deck(corner, codes, f"dco coarse {index}")
            simulated_ns += span
            jobs.append(pool.submit(corner.run, f"coarse{index}", deck))
        deck, span, pairs, device_count = oxide_deck(corner)
        simulated_ns += span
        oxide_job = pool.submit(corner.run, "oxide", deck)
        values = {}
        for job in jobs:
            values.update(sim.measures(job.result()))

        low, high, swing = {}, {}, {}
        for code in COARSE_CODES:
            for end, table in (("lo", low), ("hi", high)):
                tag = f"c{code}{end}"
                table[code] = values[f"{tag}_hz"]
                if table[code] > guess_hertz(code):
                    raise sim.SimError(f"coarse {code} runs at {table[code] / 1e9:.4f} GHz, "
                                       "above the guess that sets 50 steps a cycle")
                period = 1 / table[code]
                lag = (values[f"{tag}_lag"] / period * 360) % 360
                if not 45 < lag < 135:
                    raise sim.SimError(f"coarse {code}: Q is {lag:.0f} degrees behind I, not near 90")
            swing[code] = sum((values[f"c{code}{end}_max"] - values[f"c{code}{end}_min"]) / 2
                              for end in ("lo", "hi")) / 2

        # The fine bank gets steps measured in the band above the largest coarse step.
        steps = {code: max(low[code + 1] - low[code], high[code + 1] - high[code])
                 for code in list(COARSE_CODES)[:-1]}
        band = max(steps, key=steps.get) + 1

        # codes for 4.000 GHz, the fine code interpolated across its band
        target = 4.0e9
        inside = [code for code in COARSE_CODES if low[code] <= target <= high[code]]
        if not inside:
            raise sim.SimError("no band reaches 4.000 GHz")
        coarse = min(inside, key=lambda code: abs(target - (low[code] + high[code]) / 2))
        fine = round(FINE_TOP * (target - low[coarse]) / (high[coarse] - low[coarse]))

        deck, span = fine_deck(corner, band, high[band], (coarse, fine))
        simulated_ns += span
        fine_job = pool.submit(corner.run, "fine", deck)
        fine_values = sim.measures(fine_job.result())
        oxide_values = sim.measures(oxide_job.result())

    # figures
    fine_hertz = {code: fine_values[f"f{code}_hz"] for code in FINE_STEPS}
    fine_steps = [fine_hertz[b] - fine_hertz[a] for a, b in zip(FINE_STEPS[::2], FINE_STEPS[1::2])]
    mean_lsb = [(high[code] - low[code]) / FINE_TOP for code in COARSE_CODES]
    overlap = min(high[code] - low[code + 1] for code in list(COARSE_CODES)[:-1])
    span_ratio = min((high[code] - low[code]) / max(steps.get(code - 1, 0), steps.get(code, 0))
                     for code in COARSE_CODES)
    oxide = [oxide_values[f"oxide{index}"] for index in range(len(pairs))]
    target_lag = (fine_values["target_lag"] * fine_values["target_hz"] * 360) % 360
    if not 45 < target_lag < 135:
        raise sim.SimError(f"at the 4 GHz codes Q is {target_lag:.0f} degrees behind I, not near 90")

    figures = {
        "fmin_ghz": min(low.values()) / 1e9,
        "fmax_ghz": max(high.values()) / 1e9,
        "overlap_min_mhz": overlap / 1e6,
        "fine_step_max_khz": max(fine_steps + mean_lsb) / 1e3,
        "fine_span_steps": span_ratio,
        "vox_max_v": max(oxide),
        "f_4g_coarse": coarse,
        "f_4g_fine": fine,
        "tank_amp_v": (fine_values["target_max"] - fine_values["target_min"]) / 2,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # log
    log = sys.stderr
    print(f"corner {corner.name}, tail {TAIL_UA} uA, {STEPS_PER_CYCLE} steps a cycle or more", file=log)
    print("code  f(fine 0) GHz  f(fine 511) GHz  step MHz  overlap MHz  early swing V", file=log)
    for code in COARSE_CODES:
        step = steps.get(code, math.nan) / 1e6
        lap = (high[code] - low[code + 1]) / 1e6 if code + 1 in low else math.nan
        print(f"{code:4d}  {low[code] / 1e9:13.4f}  {high[code] / 1e9:15.4f}  {step:8.2f}  {lap:11.2f}"
              f"  {swing[code]:13.3f}", file=log)
    print(f"fine steps in band {band}: " + ", ".join(
        f"{a}->{b} {(fine_hertz[b] - fine_hertz[a]) / 1e3:.1f} kHz"
        for a, b in zip(FINE_STEPS[::2], FINE_STEPS[1::2])), file=log)
    print(f"codes {coarse}/{fine} run at {fine_values['target_hz'] / 1e9:.5f} GHz, "
          f"Q {target_lag:.1f} degrees behind I", file=log)
    worst = max(range(len(pairs)), key=lambda index: oxide[index])
    print(f"oxide at {TAIL_MAX_UA} uA over {device_count} devices: {oxide[worst]:.3f} V "
          f"between {pairs[worst][0]} and {pairs[worst][1]}", file=log)
    print(f"simulated {simulated_ns / 1e3:.3f} us in {time.monotonic() - clock:.0f} s wall", file=log)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, KeyError, ZeroDivisionError, ValueError) as error:
        print(f"dco bench failed: {error!r}", file=sys.stderr)
        sys.exit(1)
