"""ngspice runs for the command benches, in the environment that signoff gives them."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|"
                    r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters",
                    re.M)


class SimError(RuntimeError):
    pass


class Corner:
    """The corner signoff asked for, read from its environment."""

    def __init__(self):
        env = os.environ
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
            if not env.get(key):
                raise SimError(f"{key} is not set: run this bench through signoff, or set the SIGNOFF_ variables")
        self.name = env["SIGNOFF_CORNER"]
        self.header = Path(env["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(env["SIGNOFF_DIR"]).resolve()
        self.vdd = float(env.get("SIGNOFF_VDD", "1.2"))
        self.temp = float(env.get("SIGNOFF_TEMP", "27"))
        self.seed = int(env["SIGNOFF_SEED"]) if env.get("SIGNOFF_SEED") else None
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, body, stdcells=False):
        """A whole deck: title line, models, cells, then the body."""
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        if stdcells:
            lines.append(f'.include "{STDCELLS}"')
        return "\n".join(lines + [body.strip(), ".end", ""])

    def fold_parallel(self):
        """Fold the netlist's parallel kit transistors into one instance each, unless the header draws
        mismatch. Returns the number of instances taken out."""
        if "mismatch" in self.header.read_text().lower():
            return 0
        text, removed = merge_parallel_mos(self.netlist.read_text())
        if removed:
            path = self.folder / "cells_merged.spice"
            path.write_text(text)
            self.netlist = path
        return removed

    def run(self, name, deck, timeout_s=None):
        """Run one deck in batch mode in its own folder and return the log. Any error raises."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                  text=True, timeout=timeout_s)
        except subprocess.TimeoutExpired as error:
            raise SimError(f"{name}: ngspice ran past {timeout_s} s") from error
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        bad = [match.group(0) for match in _ERROR.finditer(log)]
        if done.returncode != 0 or bad:
            raise SimError(f"{name}: ngspice failed ({done.returncode}): {bad[:3]}; see {folder}/{name}.log")
        return log


def pll_ports():
    """Ports of the pll subcircuit in spice/pll.spice, in order."""
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "pll.spice").read_text())
    found = re.search(r"(?im)^\.subckt\s+pll\s+(.*)$", text)
    if not found:
        raise SimError("spice/pll.spice holds no pll subcircuit")
    return found.group(1).split()


def _pll_lines():
    """spice/pll.spice with continuations joined, each line with its words before any comment."""
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "pll.spice").read_text())
    return [(line, line.split("$")[0].split()) for line in text.splitlines()]


def _instance(words):
    """(instance, cell) of a subcircuit instance line's words, or None for any other line."""
    if words and words[0].lower().startswith("x"):
        return words[0].lower(), [word for word in words if "=" not in word][-1].lower()
    return None


def pll_instances():
    """(instance, cell) of every subcircuit instance in spice/pll.spice."""
    return [found for _, words in _pll_lines() if (found := _instance(words))]


def derived_pll(name, drop_cells, drop_names=()):
    """spice/pll.spice as a new subcircuit without the instances of some cells."""
    lines, dropped = [], 0
    for line, words in _pll_lines():
        if words and words[0].lower() == ".subckt":
            line = " ".join([".subckt", name] + words[2:])
        elif (found := _instance(words)):
            instance, cell = found
            if cell in drop_cells or instance in drop_names:
                dropped += 1
                continue
        lines.append(line)
    if dropped == 0:
        raise SimError(f"{name}: no instance of {sorted(drop_cells)} found in pll.spice")
    return "\n".join(lines) + "\n"


def pll_supplies():
    """The pll's supply ports, one a domain."""
    supplies = [port for port in pll_ports() if port.startswith("vdd")]
    if not supplies:
        raise SimError("the pll subcircuit has no vdd port")
    return supplies


def supply_sources(vdd):
    """One source a supply domain of the pll, each at the corner's vdd."""
    return [f"v{port} {port} 0 {vdd:g}" for port in pll_supplies()]


def measures(log):
    """The values of every `meas` in a log. A failed measure raises, since ngspice would keep an old value."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", log)
    if failed:
        names = dict.fromkeys(first or second for first, second in failed)
        raise SimError(f"measure failed: {', '.join(names)}")
    values = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", log):
        values[name.lower()] = float(value)
    return values


def read_wrdata(path, columns):
    """Columns written by `wrdata` (time and value pairs) as a time vector and one array a signal."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimError(f"{path} is not plain wrdata columns: {error}") from error
    if data.shape[1] != 2 * columns:
        raise SimError(f"{path} has {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def merge_parallel_mos(text):
    """A netlist with the kit transistors that sit in parallel in one subcircuit (same nodes, same
    parameters) folded into one instance with their m= summed. Returns the text and the instances removed.

    Without mismatch the kit hands m to the PSP model's mult, which scales every current, charge and noise
    source of the device, so the circuit's equations do not change. With mismatch each instance draws its
    own offset, so a deck that loads the kit's mismatch models must not be merged.
    """
    entries, groups, removed = [], {}, 0
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() in (".subckt", ".ends"):
            groups = {}
        cell = [word for word in words[1:] if "=" not in word]
        if not words or words[0][0] not in "xX" or not cell or cell[-1].lower() not in KIT_MOS:
            entries.append(line)
            continue
        count, rest = 1.0, []
        for word in words[1:]:
            name, _, value = word.partition("=")
            if name.lower() == "m" and value:
                count = float(value)
            else:
                rest.append(word.lower())
        key = " ".join(rest)
        if key in groups:
            groups[key][1] += count
            removed += 1
        else:
            groups[key] = [words[0], count, key]
            entries.append(groups[key])
    lines = []
    for entry in entries:
        if isinstance(entry, str):
            lines.append(entry)
        else:
            name, count, key = entry
            lines.append(f"{name} {key}" + (f" m={count:g}" if count != 1 else ""))
    return "\n".join(lines) + "\n", removed
