from aitq import sim

NETLIST = """* cells
.subckt buf in out vdd vss
xk1n out in vss vss sg13_lv_nmos w=1u l=0.13u
xk1p out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xk2n out in vss vss sg13_lv_nmos w=1u l=0.13u  $ a comment
xk2p out in vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
xk3n out in vss vss sg13_lv_nmos w=1u l=0.13u m=2
xt1 tail in vss vss sg13_lv_nmos w=1u l=0.13u
xr1 out vss vss rhigh w=0.5u l=4u
xr2 out vss vss rhigh w=0.5u l=4u
.ends
.subckt other in out vdd vss
xk1n out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_parallel_transistors_fold_into_one_with_their_count():
    text, removed = sim.merge_parallel_mos(NETLIST)
    assert removed == 3
    lines = {words[0]: words for words in instances(text.split(".ends")[0])}
    assert lines["xk1n"][-1] == "m=4"
    assert lines["xk1p"][-1] == "m=2"
    assert "xk2n" not in lines and "xk3n" not in lines and "xk2p" not in lines


def test_other_nodes_cells_and_subcircuits_stay_apart():
    text, _ = sim.merge_parallel_mos(NETLIST)
    names = [words[0] for words in instances(text)]
    # a different drain, the kit resistors and the second subcircuit's own transistor
    assert names.count("xt1") == 1
    assert names.count("xr1") == 1 and names.count("xr2") == 1
    assert names.count("xk1n") == 2


def test_netlist_without_parallel_devices_is_unchanged_in_count():
    single = ".subckt one a b vss\nxm1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    text, removed = sim.merge_parallel_mos(single)
    assert removed == 0
    assert len(instances(text)) == 1
