#!/usr/bin/env python3
"""Results table in Markdown from a signoff run's values.csv and the configurations' limits."""

import argparse
import csv
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]

SOURCES = {
    "band_low": "dco, transistors, extracted banks",
    "band_high": "dco, transistors, extracted banks",
    "band_overlap": "dco, transistors, extracted banks",
    "fine_step": "dco, transistors, extracted banks",
    "fine_span": "dco, transistors, extracted banks",
    "oxide_stress": "dco, transistors, extracted banks, one tail code above the trimmed code, every thin-oxide device",
    "iq_cap_mismatch": "cbank, AC at 4 GHz on Magic's extraction of the banks alone, every code",
    "iq_phase": "iq, transistors, extracted banks, worst of 20 mismatch samples",
    "iq_phase_stretch": "the same iq runs",
    "dither": "model",
    "rj": "model estimate",
    "rj_stretch": "the same model runs",
    "cold_lock": "model, RTL in Icarus around the model, worst of four start phases",
    "tracking_bw": "model",
    "peaking": "model",
    "tracking_bw_refjitter": "model with 0.5 ps rms of white REF jitter, β read after 0.4 ms",
    "peaking_refjitter": "the same model runs",
    "tracking_bw_refjitter1ps": "model with 1 ps rms of white REF jitter, β read after 0.4 ms",
    "peaking_refjitter1ps": "the same model runs",
    "bbpd_e_delay": "bbpd_ref, detector as transistors with kit buffers on REF and DIV",
    "loop_lock": "loop, behavioural settling run and the transistor check pair on the extracted banks",
    "loop_lock_tt": "the same tt run",
    "model_match": "loop, model against the transistor check pair",
    "model_latency": "loop, the model's latency from block runs against the check pair's",
    "power": "loop, transistor check pair with lane loads",
    "logic_bench": "logic, RTL in Icarus around the model",
    "logic_reset": "logic, RTL and Yosys netlist in Icarus",
    "logic_ends": "logic_ends, the end-code cases alone, RTL in Icarus around the model",
    "flow_route": "flow, stock OpenROAD flow",
    "flow_setup": "flow, worst of the slow and fast Liberty corners",
    "flow_hold": "flow, worst of the slow and fast Liberty corners",
    "fine_step_short": "fine, transistors, extracted banks, tail code 8",
    "fine_step_tt": "fine, the tt run of fine_step_short",
    "qlag_sequence": "qlag, margin of qlag from half supply, worst of Q lagging and leading by 60, 90 and 120 deg, "
                     "sequence detectors as transistors, tanks as sources at their swing",
}


def spec_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += spec_rows(included)
    return rows + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"≤ {row['max']:g}{unit}"
    return f"≥ {row['min']:g}{unit}"


def worst(row, values):
    """The value that binds: largest under a max, smallest over a min."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def meets(row, value):
    return row.get("min", float("-inf")) <= value <= row.get("max", float("inf"))


def table(build):
    lines = ["| row (limit) | tt | ss | ff | sf | fs | bench and source |",
             "|---|---|---|---|---|---|---|"]
    for config, name in (("signoff/aitq.toml", "aitq"), ("signoff/cbank.toml", "cbank")):
        path = Path(build) / "signoff" / name / "spec" / "values.csv"
        if not path.exists():
            raise SystemExit(f"results: no {path}")
        values = {}
        with path.open() as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                values.setdefault((record["row"], corner), []).append(float(record["value"]))
        for row in spec_rows(config):
            cells = []
            for corner in CORNERS:
                judged = row.get("corners") or {where for (name, where) in values if name == row["name"]}
                if corner not in judged:
                    cells.append("–")
                elif (row["name"], corner) not in values:
                    cells.append("not run")
                else:
                    value = worst(row, values[row["name"], corner])
                    text = f"{value:.4g}"
                    cells.append(text if meets(row, value) else f"**{text}**")
            source = SOURCES.get(row["name"], row.get("about", ""))
            # a row judged only at a crossing corner gives its figure beside the source
            for corner in sorted(row.get("corners") or ()):
                if corner not in CORNERS:
                    if (row["name"], corner) not in values:
                        source += f" ({corner}: not run)"
                        continue
                    value = worst(row, values[row["name"], corner])
                    text = f"{value:.4g}"
                    source += f" ({corner}: {text if meets(row, value) else f'**{text}**'})"
            lines.append(f"| {row['name']} ({limit_text(row)}) | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


START = "<!-- generated by doc/results.py -->"
END = "<!-- end of generated table -->"


def rewrite(path, text):
    """Put the table between the markers of a document."""
    document = Path(path).read_text()
    pattern = re.compile(re.escape(START) + r"\n.*?" + re.escape(END), re.S)
    if not pattern.search(document):
        raise SystemExit(f"results: {path} has no generated table")
    Path(path).write_text(pattern.sub(lambda _: f"{START}\n{text}\n{END}", document))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default=ROOT / "build")
    parser.add_argument("--write", nargs="*", default=[], help="documents whose generated table is replaced")
    arguments = parser.parse_args()
    result = table(arguments.build)
    for document in arguments.write:
        rewrite(document, result)
    if not arguments.write:
        print(result)
