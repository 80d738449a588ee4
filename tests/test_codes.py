from aitq import codes


def test_bits_least_significant_first():
    assert codes.bits(6, 4) == [0, 1, 1, 0]
    assert codes.bits(16, 5) == [0, 0, 0, 0, 1]


def test_level_bits_drive_each_port():
    assert codes.level_bits("lt_a_", "a_lt", 5, 4, 1.2) == [
        "vlt_a_0 a_lt0 0 1.2", "vlt_a_1 a_lt1 0 0", "vlt_a_2 a_lt2 0 1.2", "vlt_a_3 a_lt3 0 0"]


def test_divider_held_or_released():
    assert codes.bias_and_reset(1.08) == ["vbias lbias 0 1.08", "vdivrst ldivrst 0 1.08"]
    held, released = codes.bias_and_reset(1.2, "_a", "a_lbias", "a_ldivrst", 1.0)
    assert held == "vbias_a a_lbias 0 1.2"
    assert released == "vdivrst_a a_ldivrst 0 pwl(0 1.2 1.0n 1.2 1.0500n 0)"
