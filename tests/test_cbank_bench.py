"""The coarse bank bench's node capacitances and their mirror difference."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cbank  # noqa: E402
from aitq import sim  # noqa: E402


def printed(offsets=None):
    """Values as the deck prints them: every node 1000 fF less 20 fF a code, plus offsets."""
    offsets = offsets or {}
    return {f"c_{node}_{code}": 1000.0 - 20.0 * code + offsets.get((node, code), 0.0)
            for node in cbank.NODES for code in cbank.CODES}


def test_equal_mirrors_give_zero():
    table = cbank.node_capacitances(printed())
    assert cbank.largest_mirror_difference(table)[0] == 0.0


@pytest.mark.parametrize("node, other", [("q_p", "i_n"), ("i_n", "q_p")])
def test_the_largest_difference_is_found_in_either_tank(node, other):
    table = cbank.node_capacitances(printed({(node, 7): 0.8, (other, 30): -0.3}))
    difference, code, i, q = cbank.largest_mirror_difference(table)
    assert difference == pytest.approx(0.8)
    assert code == 7
    assert node in (i, q)


def test_only_mirrored_nodes_are_compared():
    # i_p against i_n is not a mirror pair, so a p/n difference alone reads zero
    table = cbank.node_capacitances(printed({("i_p", 3): 2.0, ("q_p", 3): 2.0}))
    assert cbank.largest_mirror_difference(table)[0] == 0.0


def test_a_missing_value_fails():
    values = printed()
    del values["c_q_n_31"]
    with pytest.raises(sim.SimError, match="c_q_n_31"):
        cbank.node_capacitances(values)


def test_the_deck_drives_each_node_alone():
    text = cbank.control(1.2)
    assert text.count("ac lin 1") == len(cbank.NODES) * len(cbank.CODES)
    assert text.count("acmag] = 1") == text.count("acmag] = 0")
    # code 5 sets bits 0 and 2
    block = text.split("alter vc0 dc = 1.2\nalter vc1 dc = 0\nalter vc2 dc = 1.2\nalter vc3 dc = 0\nalter vc4 dc = 0")
    assert len(block) == 2
