"""The bank extraction's reduction: merged fingers, dropped dummies and folded floating metal."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import reduce  # noqa: E402

EXTRACTION = """* small, extracted by Magic
.subckt bank t g vss
X0 d g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
X1 vss g d vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u
+ w=4u l=0.13u
X2 d t cap_cmim l=4u w=6u
X3 vss vss vss vss sg13_lv_nmos w=4u l=0.13u
X4 vss vss cap_cmim l=4u w=6u
Rfloat0 net_1 0 1e15
Cw0 t net_1 2e-15
Cw1 net_1 d 2e-15
Cw2 t vss 1.5f
Cw3 vss t 0.5f
Cw4 d d 3f
.ends
"""


def reduced():
    text, before, after = reduce.reduce(EXTRACTION)
    return text, before, after, reduce.parse(text)


def test_fingers_become_one_device_with_their_width():
    _, _, _, (_, _, devices, _) = reduced()
    switches = [device for device in devices if device["model"] == "sg13_lv_nmos"]
    assert len(switches) == 1
    assert switches[0]["params"]["w"] == "8u"
    assert switches[0]["params"]["ng"] == "2"
    assert set(switches[0]["nodes"]) == {"d", "g", "vss"}


def test_dummies_are_dropped():
    _, _, _, (_, _, devices, _) = reduced()
    assert [device["model"] for device in devices].count("cap_cmim") == 1


def test_floating_metal_folds_into_a_series_capacitor():
    _, before, after, (_, _, _, capacitors) = reduced()
    pairs = {frozenset((a, b)): farads for a, b, farads in capacitors}
    assert pairs[frozenset(("t", "d"))] == pytest.approx(1e-15)
    assert pairs[frozenset(("t", "vss"))] == pytest.approx(2e-15)
    assert not any("net_1" in pair for pair in pairs)
    assert before == pytest.approx(9e-15)
    assert after == pytest.approx(3e-15)


def test_ports_stay_in_order():
    _, _, _, (name, ports, _, _) = reduced()
    assert (name, ports) == ("bank", ["t", "g", "vss"])


@pytest.mark.parametrize("text, words", [
    ("X0 a b c sg13_lv_nmos w=1u l=1u\n", "no subcircuit"),
    (".subckt a x\nL1 x 0 1n\n.ends\n", "unexpected element"),
    (".subckt a x\nC1 x 0 1q\n.ends\n", "not a number"),
    (".subckt a x\n.ends\n.subckt b y\n.ends\n", "more than one"),
])
def test_garbled_extractions_fail(text, words):
    with pytest.raises(reduce.NetlistError, match=words):
        reduce.reduce(text)
