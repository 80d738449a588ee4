"""Sources that stand in for the loop logic at the pll's code, bias and divider-reset ports."""


def bits(value, width):
    """Bits of a code, least significant first."""
    return [(value >> k) & 1 for k in range(width)]


def level_bits(name, node, value, width, vdd):
    """One fixed-level source a bit: v{name}{k} drives {node}{k}."""
    return [f"v{name}{k} {node}{k} 0 {vdd * bit:g}" for k, bit in enumerate(bits(value, width))]


def bias_and_reset(vdd, suffix="", bias="lbias", reset="ldivrst", release_ns=None, edge_ns=0.05):
    """Bias enable held high, and the divider reset held high or released at release_ns."""
    lines = [f"vbias{suffix} {bias} 0 {vdd:g}"]
    if release_ns is None:
        lines.append(f"vdivrst{suffix} {reset} 0 {vdd:g}")
    else:
        lines.append(f"vdivrst{suffix} {reset} 0 pwl(0 {vdd:g} {release_ns}n {vdd:g} "
                     f"{release_ns + edge_ns:.4f}n 0)")
    return lines


# Tank drive at each corner: peak a side and common mode of the I and Q tanks at their trimmed tail
# code, read from v(i_p), v(i_n), v(q_p) and v(q_n) over the last 8 cycles of the iq bench without
# mismatch (signoff sim signoff/aitq.toml iq --corner C --samples 0 at ceac342, drawn banks). At ss_cold
# it is read the same way at coarse 24 and tail code 5 (benches/crossings.toml, at 49e6e2c).
TANK_DRIVE = {
    "tt": (0.316, 0.454),
    "ss": (0.330, 0.515),
    "ff": (0.318, 0.409),
    "sf": (0.323, 0.473),
    "fs": (0.309, 0.434),
    "ss_cold": (0.305, 0.485),
}


def tank_drive(corner):
    """Peak a side and common mode of the tanks at a corner."""
    if corner not in TANK_DRIVE:
        raise ValueError(f"no tank drive is set for corner {corner}")
    return TANK_DRIVE[corner]
