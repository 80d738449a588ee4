* 4-bit tail-current DAC, about 35 to 150 uA of reference into five vbp diode units
.subckt tail_dac vdd vss en ib t3 t2 t1 t0 vbp

* input, eight units of 2.5 uA
xnin ib ib vss vss sg13_lv_nmos w=0.5u l=1u m=8 $ sinks the 20 uA ib, eight units for matching

* sink-gate filter
* The reference's own noise reached both tails through this line and made most of the DCO's close-in
* phase noise, so the sinks take their gate through a 1.3 us RC (pole 120 to 160 kHz). xnin stays on ib
* ahead of it, so the reference current does not move.
* One serpentine of four legs: the junctions of a series chain took no .ic under KLU in the loop deck.
xrf ib sinkgate vss rhigh w=0.5u l=14.6u b=3 $ about 196 kOhm
xcf0 sinkgate vss cap_cmim w=29u l=29u $ four of 1.27 pF
xcf1 sinkgate vss cap_cmim w=29u l=29u
xcf2 sinkgate vss cap_cmim w=29u l=29u
xcf3 sinkgate vss cap_cmim w=29u l=29u

* filter bypass at bias on and clear at bias off
* Through the RC alone the sinks took 7 us to come within 1 % after the bias was enabled, against the
* sequencer's 1 us bias wait. A bypass timed from ib alone fed the filter's charge back into ib when the
* bias went off and kept the cores running through the restart's 128 ns, hence the en pin. While en is
* low, xclear empties the filter and hold is precharged. After en rises, xbypass shorts the resistors
* until hold has run down on a mirrored current, about 0.4 us after ib is up.
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum, static
xclear sinkgate enb vss vss sg13_lv_nmos w=2u l=0.13u $ tails under 1 % within 50 ns
xholdup hold en vdd vdd sg13_lv_pmos w=1u l=0.13u
xholddown hold ib vss vss sg13_lv_nmos w=0.5u l=4u $ long and weak, sets the bypass time with xchold
xchold hold vss cap_cmim w=29u l=29u
xbypass ib hold sinkgate vss sg13_lv_nmos w=4u l=0.13u $ wide, so sinkgate follows ib while the bias starts

* Base and binary sinks at five times the reference, LSB of 3 units (37.5 uA). Each sink unit is
* five fingers of the input unit. The units are half the 1 um by 2 um first used, because at that
* size the sinks put 4 pF on ib and a code step then took 30 ns to settle.
xnbase vbp sinkgate vss vss sg13_lv_nmos w=2.5u l=1u ng=5 m=14 $ 175 uA at code 0, 35 uA a diode unit
xnb0 d0 sinkgate vss vss sg13_lv_nmos w=2.5u l=1u ng=5 m=3
xnb1 d1 sinkgate vss vss sg13_lv_nmos w=2.5u l=1u ng=5 m=6
xnb2 d2 sinkgate vss vss sg13_lv_nmos w=2.5u l=1u ng=5 m=12
xnb3 d3 sinkgate vss vss sg13_lv_nmos w=2.5u l=1u ng=5 m=24

* bit switches
* A high code bit steers its sink to vbp. The switch sources sit near 0.5 V, so they keep 0.6 V of
* drive at ss. They are five times the width they had at one diode unit.
xs0 vbp t0 d0 vss sg13_lv_nmos w=5u l=0.13u
xs1 vbp t1 d1 vss sg13_lv_nmos w=5u l=0.13u
xs2 vbp t2 d2 vss sg13_lv_nmos w=10u l=0.13u
xs3 vbp t3 d3 vss sg13_lv_nmos w=20u l=0.13u

* dump switches
* An idle sink runs into vdd rather than stopping. A sink that stopped fell into deep triode, and the
* change in its channel charge kicked the filtered gate by about 1 % of the tail current, which then
* took over 3 us to relax. Steering keeps every sink saturated at the cost of the unused bits' current.
xd0 vdd t0b d0 vss sg13_lv_nmos w=5u l=0.13u $ same as its bit switch, so d0 barely moves
xd1 vdd t1b d1 vss sg13_lv_nmos w=5u l=0.13u
xd2 vdd t2b d2 vss sg13_lv_nmos w=10u l=0.13u
xd3 vdd t3b d3 vss sg13_lv_nmos w=20u l=0.13u

* code inverters
xt0n t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt0p t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt1n t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt1p t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt2n t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt2p t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt3n t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt3p t3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* Five tail units as the diode, each at the reference current, so vbp keeps its level. One unit
* against the 80 of the two core tails settled with 12 ns; five bring it near 2.5 ns.
xpvbp vbp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=5
.ends
