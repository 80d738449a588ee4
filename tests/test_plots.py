"""The plot generator stops on a missing or foreign input and writes no picture then."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def dco_runs(build, fmin_ghz=3.6):
    """dco run folders at tt, ss and ff with the bench's figures and ngspice logs."""
    for corner in plots.CORNERS:
        folder = build / "signoff" / "aitq" / "spec" / "dco" / corner
        low = [3.6e9 + 20e6 * code for code in plots.COARSE_CODES]
        for run, codes in (("coarse0", range(17)), ("coarse1", range(17, 32))):
            (folder / run).mkdir(parents=True)
            lines = [f"c{code}lo_hz = {low[code]:.12e}\nc{code}hi_hz = {low[code] + 40e6:.12e}" for code in codes]
            (folder / run / f"{run}.log").write_text("\n".join(lines) + "\n")
        (folder / "fine").mkdir()
        (folder / "fine" / "fine.log").write_text(
            "\n".join(f"f{code}_hz = {4.0e9 + 90e3 * code:.12e}" for code in plots.FINE_STEPS) + "\n")
        (folder / "command.log").write_text(f"fmin_ghz = {fmin_ghz}\nfmax_ghz = {(low[-1] + 40e6) / 1e9}\n"
                                            "tail_code = 4\n")


def test_missing_build_folder_stops_with_its_name(tmp_path, capsys):
    target = tmp_path / "tuning.png"
    assert plots.main(["tuning", "--build", str(tmp_path / "nothing"), "--out", str(target)]) == 2
    assert "signoff/aitq/spec is missing" in capsys.readouterr().err
    assert not target.exists()


def test_missing_bench_run_stops_with_its_name(tmp_path, capsys):
    dco_runs(tmp_path)
    target = tmp_path / "tuning.png"
    assert plots.main(["tuning", "--build", str(tmp_path), "--out", str(target)]) == 2
    assert "no fine run at tt" in capsys.readouterr().err
    assert not target.exists()


def test_run_that_did_not_print_the_figures_is_refused(tmp_path, capsys):
    dco_runs(tmp_path, fmin_ghz=3.5)
    target = tmp_path / "tuning.png"
    assert plots.main(["tuning", "--build", str(tmp_path), "--out", str(target)]) == 2
    assert "does not hold the run that printed the figures" in capsys.readouterr().err
    assert not target.exists()


def test_wrdata_of_another_width_is_refused(tmp_path):
    folder = tmp_path / "signoff" / "aitq" / "spec" / "loop" / "tt" / "settle"
    folder.mkdir(parents=True)
    (folder / "settle.txt").write_text("0 1 0 2 0 3\n1e-9 1 1e-9 2 1e-9 3\n")
    with pytest.raises(plots.InputError, match="not rows of 8 columns"):
        plots.Runs(tmp_path).wrdata("loop", "tt", "settle", plots.SETTLE_SIGNALS)
