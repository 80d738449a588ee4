"""The crossings table: reading signoff sim logs and judging their figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aitq import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
ROWS = crossings.spec_rows(crossings.LIMITS)


def case(bench, corner="ss_cold"):
    return (CASES / f"{bench}-{corner}.log").read_text()


def test_limits_come_from_the_locked_rows():
    assert ROWS[("dco", "fmin_ghz")] == [{"name": "band_low", "min": None, "max": 3.9, "unit": "GHz"}]
    assert ROWS[("dco", "fmax_ghz")][0]["min"] == 4.1
    assert ROWS[("dco", "fine_step_max_khz")][0]["max"] == 250
    assert [row["name"] for row in ROWS[("iq", "phase_err_deg")]] == ["iq_phase"]


def test_figures_and_missed_row():
    run = crossings.read_run(case("dco"), "dco", "ss_cold")
    assert run["ok"]
    assert run["figures"]["fmin_ghz"] == (3.712, 3.712)
    assert run["figures"]["vox_max_v"] == (1.31, 1.31)
    assert run["missed"] == ["band_high"]
    assert run["cpu_min"] == 11.4
    assert run["commit"] == "0123abc"

    cells, failures = crossings.judge("dco", run, ROWS)
    assert cells[0] == "3.712"
    assert cells[1] == "4.052 (band_high missed)"
    assert failures == ["fmax_ghz misses band_high"]


def test_sample_range_is_judged_by_signoff_row():
    run = crossings.read_run(case("iq"), "iq", "ss_cold")
    assert run["ok"]
    assert run["figures"]["phase_err_deg"] == (2.9994, 7.5818)
    assert run["figures"]["f_ghz"] == (4.0015, 4.0027)
    cells, failures = crossings.judge("iq", run, ROWS)
    assert cells[0] == "2.999 to 7.582 (iq_phase missed)"
    assert failures == ["phase_err_deg misses iq_phase"]


def test_failed_run_keeps_its_reason():
    run = crossings.read_run(case("div16_tspc"), "div16_tspc", "ss_cold")
    assert not run["ok"]
    assert "Transient op failed" in run["reason"]
    assert crossings.status(run, []).startswith("failed: ngspice: Error: Transient op failed")


def test_truncated_or_missing_log_fails():
    run = crossings.read_run(case("bbpd"), "bbpd", "ss_cold")
    assert not run["ok"]
    assert "did not finish" in run["reason"]
    assert crossings.read_run("", "bbpd", "ss_cold")["reason"] == "no log of this run"


def test_garbled_figures_fail():
    text = case("dco").replace("fmin_ghz=3.712", "fmin_ghz=3.7x12")
    run = crossings.read_run(text, "dco", "ss_cold")
    assert not run["ok"]
    assert run["reason"].startswith("fmin_ghz=3.7x12")


def test_exit_without_missed_row_fails():
    text = "\n".join(line for line in case("dco").splitlines() if not line.startswith("row "))
    run = crossings.read_run(text, "dco", "ss_cold")
    assert not run["ok"]
    assert "exited 1" in run["reason"]


def test_line_of_another_corner_is_not_taken():
    run = crossings.read_run(case("dco"), "dco", "ss_bcs")
    assert not run["ok"]
    assert run["reason"].startswith("no line of figures for dco at ss_bcs")


@pytest.mark.parametrize("low, high, bad", [("2", "1", "ratio_high"), ("1", "2", "ratio_low")])
def test_own_range_in_both_orders(low, high, bad):
    text = case("div2_cml").replace("ratio_low=2", f"ratio_low={low}").replace("ratio_high=1",
                                                                              f"ratio_high={high}")
    run = crossings.read_run(text, "div2_cml", "ss_cold")
    assert run["ok"]
    cells, failures = crossings.judge("div2_cml", run, ROWS)
    assert failures == [f"{bad} out of range"]
    assert cells[0] == "2"


def test_range_judged_at_both_ends():
    assert crossings.check((1.995, 2.005), (1.99, 2.01))
    assert not crossings.check((1.995, 2.5), (1.99, 2.01))
    assert not crossings.check((0.5, 2.0), (1.99, 2.01))


def test_table_lists_every_run():
    corner_list, runs = crossings.collect(crossings.CONFIG, CASES.relative_to(ROOT))
    text = crossings.table(runs, corner_list, ROWS, "0123abc")
    assert "commit 0123abc" in text
    for bench in crossings.BENCHES:
        section = text.split(f"## {bench}\n")[1].split("## ")[0]
        rows = [line for line in section.splitlines() if line.startswith("| ") and not line.startswith("| Corner")]
        assert [row.split(" | ")[0] for row in rows] == [f"| {corner['name']}" for corner in corner_list]
    assert "| ss_bcs |" in text and "failed: no log of this run" in text
    assert "failed: ngspice: Error: Transient op failed" in text
    assert "missed: ratio_high out of range" in text
