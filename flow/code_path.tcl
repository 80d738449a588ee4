# Timing of the path that carries each new fine code: from the delta-sigma's code registers to the
# fine[*] ports of the routed logic, clock tree from the clk pin included, with the flow's own
# constraints and extracted wiring, at the kit's typical, slow and fast Liberty. The model takes the
# worst arrival at each corner into its latency.
# openroad -no_init -exit flow/code_path.tcl, with RESULTS (the flow's results folder) and LIBDIR set.
set results $env(RESULTS)
set libdir $env(LIBDIR)
set corners {typ slow fast}
set libraries {sg13g2_stdcell_typ_1p20V_25C sg13g2_stdcell_slow_1p08V_125C sg13g2_stdcell_fast_1p32V_m40C}

define_corners {*}$corners
foreach corner $corners library $libraries {
    read_liberty -corner $corner $libdir/$library.lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

set registers [get_cells {u_dsm.code*}]
if {[llength $registers] != 9} {
    puts stderr "code_path: [llength $registers] delta-sigma code registers, not 9"
    exit 1
}
foreach corner $corners {
    report_checks -corner $corner -path_delay max -from $registers -to [get_ports {fine[*]}] \
        -format full_clock_expanded -digits 3
}
