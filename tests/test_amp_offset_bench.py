"""The amplitude comparator offset bench's deck."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import amp_offset  # noqa: E402


def test_every_comparator_sits_behind_its_own_detector_and_shift_source():
    deck = amp_offset.testbench()
    shifts = re.findall(r"(?m)^vos_(\w+) cin_(\w+) vpk_(\w+) dc 0$", deck)
    assert len(shifts) == 8 and all(a == b == c for a, b, c in shifts)
    for reference in range(4):
        assert f"vref{reference} cgm_bias" in deck
        for chain in "iq":
            tag = f"{chain}{reference}"
            assert f"xcmp_{tag} cin_{tag} vref{reference} ahi_{tag} ib_{tag} vdd 0 amp_cmp" in deck
            assert f"xpk_{tag} t_{chain}p t_{chain}n vpk_{tag} vdd 0 peak_det" in deck


def test_each_comparator_gets_a_coarse_and_a_fine_sweep():
    control = amp_offset.control(1.2)
    for reference in range(4):
        for chain in "iq":
            tag = f"{chain}{reference}"
            assert f"dc vos_{tag} -0.3 0.3 0.001" in control
            assert f"dc vos_{tag} $&lo $&hi 2e-05" in control
            assert f"meas dc cmp_{tag} find din when v(ahi_{tag})=0.6 cross=1" in control
    assert len(re.findall(r"(?m)^tran ", control)) == 2 and "alter @vt_ip[sin]" in control
