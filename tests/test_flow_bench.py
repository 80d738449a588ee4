"""The flow bench's reading of the code-path timing report."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "tests" / "cases" / "code_path_report.txt"


def flow_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_code_path_report_gives_each_corner_its_arrival():
    arrivals = flow_bench().code_path_arrivals(REPORT.read_text())
    assert arrivals == {"typ": 1.460, "slow": 2.310, "fast": 0.975}


def test_code_path_report_without_a_corner_fails():
    bench = flow_bench()
    text = REPORT.read_text()
    cut = text.index("Corner: fast")
    with pytest.raises(bench.FlowError):
        bench.code_path_arrivals(text[:cut])


def test_model_holds_the_code_path_of_each_corner():
    bench = flow_bench()
    assert set(bench.CODE_PATH_CORNERS.values()) == {"tt", "ss", "ff"}
    assert all(bench.CODE_PATH_S[corner] > 0 for corner in bench.CODE_PATH_CORNERS.values())
