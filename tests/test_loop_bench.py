"""The loop bench's own helpers: codes from bit levels and the REF waveform."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402


def test_code_reads_most_significant_first():
    assert loop.code_value([1.2, 0, 0, 0, 0, 0, 0, 0, 0], 1.2) == 256
    assert loop.code_value([0, 0, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 1
    assert loop.code_value([0, 1.2, 0, 0, 0, 1.2, 0, 1.2, 1.2], 1.2) == 139


def test_code_threshold_is_mid_supply():
    assert loop.code_value([0.59, 0.61], 1.2) == 1
    assert loop.code_value([0.61, 0.59], 1.2) == 2


def pwl_points(text):
    body = re.search(r"pwl\((.*)\)", text).group(1).split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(body[::2], body[1::2])]


def test_ref_edges_land_where_asked():
    points = pwl_points(loop.ref_source([1.0, 9.025, 17.025], 1.2))
    rising = [t for (t, v), (_, v_next) in zip(points, points[1:]) if v == 0 and v_next == 1.2]
    assert rising == pytest.approx([1.0, 9.025, 17.025])
    assert all(b >= a for (a, _), (b, _) in zip(points, points[1:]))


def test_ref_source_has_its_impedance():
    assert re.search(r"(?m)^rref refsrc refin 50$", loop.ref_source([1.0], 1.2))
