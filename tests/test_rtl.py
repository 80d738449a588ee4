"""Self-checking Icarus testbenches of the loop logic, its d_cosim build and its synthesis."""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL_DIR = ROOT / "rtl"
BENCHES = ROOT / "tests/rtl"
MODULES = ["aitq_logic", "seq", "dlf", "dsm", "bwservo", "lockdet", "regs", "bandcnt"]
RTL = [RTL_DIR / f"{name}.sv" for name in MODULES]
COSIM = ROOT / "benches/cosim/aitq_cosim.sv"

LOGIC_CASES = ["lock", "relock", "hold", "manual", "hop", "hop_end", "hop_overshoot", "latency", "cold",
               "cold_restart", "cold_wrong_sequence", "cold_unreachable", "cold_sweep", "gear_dwell",
               "pinned_late", "pinned_gear", "saturated_tracking", "tracking_timeout", "calibration",
               "calibration_lag_short", "registers", "ref_stop", "ref_stop_relock", "ref_stop_search"]


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")


def simulate(top, sources, workdir, plusargs=()):
    """Compile with Icarus and run; return the simulation output."""
    need("iverilog")
    need("vvp")
    image = Path(workdir) / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                         cwd=workdir, timeout=600)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


def passed(output):
    lines = output.splitlines()
    return "PASS" in lines and not any(line.startswith("FAIL") for line in lines)


def mutate(tmp_path, module, old, new):
    """Copy of the RTL with one edit in one module; the edit must apply exactly once."""
    text = (RTL_DIR / f"{module}.sv").read_text()
    assert text.count(old) == 1, f"mutation no longer matches {module}.sv"
    edited = tmp_path / f"{module}.sv"
    edited.write_text(f"// deliberate test bug: {module}.sv with one edit that the bench must catch\n"
                      + text.replace(old, new))
    return [edited if path.stem == module else path for path in RTL]


# unit benches

def test_filter_code_ends(tmp_path):
    output = simulate("tb_dlf_ends", [BENCHES / "tb_dlf_ends.sv", RTL_DIR / "dlf.sv", RTL_DIR / "dsm.sv"],
                      tmp_path)
    print(output)
    assert passed(output)


def test_filter_wrap_is_caught(tmp_path):
    sources = mutate(tmp_path, "dlf", "y_next = y_over ? TOP : y_up[W-1:0];", "y_next = y_up[W-1:0];")
    sources = [path for path in sources if path.stem in ("dlf", "dsm")]
    output = simulate("tb_dlf_ends", [BENCHES / "tb_dlf_ends.sv", *sources], tmp_path)
    assert not passed(output) and "FAIL: code wrapped" in output


def test_delta_sigma_mean(tmp_path):
    output = simulate("tb_dsm", [BENCHES / "tb_dsm.sv", RTL_DIR / "dsm.sv"], tmp_path)
    print(output)
    assert passed(output)


def test_delta_sigma_half_fraction_is_caught(tmp_path):
    sources = mutate(tmp_path, "dsm", "{1'b0, y[F-1:0]}", "{2'b0, y[F-1:1]}")
    output = simulate("tb_dsm", [BENCHES / "tb_dsm.sv", sources[MODULES.index("dsm")]], tmp_path)
    assert not passed(output)


def test_gain_calibration(tmp_path):
    output = simulate("tb_bwservo", [BENCHES / "tb_bwservo.sv", RTL_DIR / "bwservo.sv"], tmp_path)
    print(output)
    assert passed(output)


def test_band_count(tmp_path):
    output = simulate("tb_bandcnt", [BENCHES / "tb_bandcnt.sv", RTL_DIR / "bandcnt.sv"], tmp_path)
    print(output)
    assert passed(output)


# whole logic around a phase model

@pytest.mark.parametrize("case", LOGIC_CASES)
def test_logic(tmp_path, case):
    output = simulate("tb_logic", [BENCHES / "tb_logic.sv", *RTL], tmp_path, [f"+case={case}"])
    print(output)
    assert passed(output)


def test_missing_ref_is_caught(tmp_path):
    sources = mutate(tmp_path, "aitq_logic", "assign lock = lock_core && !ref_missing;", "assign lock = lock_core;")
    output = simulate("tb_logic", [BENCHES / "tb_logic.sv", *sources], tmp_path, ["+case=ref_stop"])
    assert not passed(output)
    assert re.search(r"lock low and lol high within 12 DIV periods\s+FAILED", output), output


def load_reset_bench():
    spec = importlib.util.spec_from_file_location("logic_reset", ROOT / "benches/logic_reset.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_reset_outputs_known():
    run = subprocess.run([sys.executable, str(ROOT / "benches/logic_reset.py")], capture_output=True,
                         text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert re.search(r"^reset_x_outputs = 0$", run.stdout, re.M), run.stdout + run.stderr
    assert re.search(r"^reset_x_outputs_netlist = 0$", run.stdout, re.M), run.stdout


@pytest.mark.parametrize("module, old, new, refused", [
    ("aitq_logic", "sat <= 1'b0;", "sat <= sat;", False),
    ("lockdet", "missing     <= 1'b0;", "missing     <= missing;", True),
])
def test_reset_bench_sees_unreset_flop(tmp_path, module, old, new, refused):
    bench = load_reset_bench()
    bench.RTL = mutate(tmp_path, module, old, new)

    # an unknown lock can also keep the run from ever flagging the gap, which fails the bench as well
    def caught(sources, label):
        try:
            return bench.simulate(sources, tmp_path, label) > 0
        except bench.BenchError:
            return refused

    assert caught([bench.BENCH, *bench.RTL], "rtl")
    assert caught([bench.BENCH, bench.synthesise(tmp_path)], "netlist")


def test_reset_bench_needs_every_state():
    bench = load_reset_bench()
    output = "state 1 visited\nstate 5 visited\nlock_seen 1\nref_gap_flagged 1\nxz_bits 0\n"
    with pytest.raises(bench.BenchError, match="never reached"):
        bench.parse(output, "rtl")
    every = "".join(f"state {code} visited\n" for code in bench.STATES.values())
    assert bench.parse(every + "lock_seen 1\nref_gap_flagged 1\nxz_bits 0\n", "rtl") == 0
    with pytest.raises(bench.BenchError, match="REF was missing"):
        bench.parse(every + "lock_seen 1\nref_gap_flagged 0\nxz_bits 0\n", "rtl")
    with pytest.raises(bench.BenchError, match="no result"):
        bench.parse("lock_seen 1\n", "rtl")


# d_cosim wrapper

@pytest.mark.parametrize("presets", [
    ["+coarse=14", "+fine=100", "+tail=9", "+gear=0", "+biaswait=2"],
    ["+coarse=3", "+fine=500", "+tail=2", "+gear=4", "+biaswait=1"],
])
def test_cosim_wrapper(tmp_path, presets):
    output = simulate("tb_cosim", [BENCHES / "tb_cosim.sv", COSIM, *RTL], tmp_path, presets)
    print(output)
    assert passed(output)


def test_cosim_smoke_in_ngspice():
    need("ngspice")
    built = subprocess.run(["make", "rtl"], capture_output=True, text=True, cwd=ROOT)
    assert built.returncode == 0, built.stdout + built.stderr
    run = subprocess.run(["ngspice", "-b", "benches/cosim/smoke.sp"], capture_output=True, text=True,
                         cwd=ROOT, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.M))
    print(figures)
    names = ["coarse_1ns", "fine_1ns", "bias_1ns", "divrst_1ns", "divrst_40ns", "divrst_release",
             "fine_40ns", "fine_100ns", "fine_200ns"]
    assert all(name in figures for name in names), run.stdout + run.stderr
    value = {name: float(figures[name]) for name in names}
    assert value["coarse_1ns"] == 14 and value["fine_1ns"] == 100
    assert value["bias_1ns"] == 1 and value["divrst_1ns"] == 1 and value["divrst_40ns"] == 0
    assert value["fine_1ns"] < value["fine_40ns"] < value["fine_100ns"] < value["fine_200ns"]

    # second REF edge crosses mid-rail at 10.025 ns, and d_cosim adds its 10 ps
    assert 10.025e-9 < value["divrst_release"] < 10.1e-9


# synthesis

def test_synthesis_has_no_latch(tmp_path):
    need("yosys")
    script = (f"read_slang {' '.join(map(str, RTL))} --top aitq_logic; synth -top aitq_logic; "
              "select -assert-none t:$*latch* t:$sr*; stat")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr
    cells = re.findall(r"^\s+(\d+) cells$", run.stdout, re.M)
    assert cells, run.stdout[-3000:]
    print(f"aitq_logic: {cells[-1]} cells")


def test_preset_start_uses_start_gear(tmp_path):
    output = simulate("tb_preset_start", [BENCHES / "tb_preset_start.sv", COSIM, *RTL], tmp_path,
                      ["+coarse=17", "+fine=164", "+gear=7", "+hold=1", "+biaswait=1"])
    print(output)
    assert passed(output)


def test_lock_detector_hysteresis(tmp_path):
    output = simulate("tb_lockdet", [BENCHES / "tb_lockdet.sv", RTL_DIR / "lockdet.sv"], tmp_path)
    print(output)
    assert passed(output)
