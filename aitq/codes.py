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
