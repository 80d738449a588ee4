* 4-bit tail-current DAC, about 35 to 150 uA of reference into five vbp diode units
.subckt tail_dac vdd vss ib t3 t2 t1 t0 vbp

* input, eight units of 2.5 uA
xnin ib ib vss vss sg13_lv_nmos w=0.5u l=1u m=8 $ sinks the 20 uA ib, eight units for matching

* Base and binary sinks at five times the reference, LSB of 3 units (37.5 uA). Each sink unit is
* five fingers of the input unit. The units are half the 1 um by 2 um first used, because at that
* size the sinks put 4 pF on ib and a code step then took 30 ns to settle.
xnbase vbp ib vss vss sg13_lv_nmos w=2.5u l=1u ng=5 m=14 $ 175 uA at code 0, 35 uA a diode unit
xnb0 d0 ib vss vss sg13_lv_nmos w=2.5u l=1u ng=5 m=3
xnb1 d1 ib vss vss sg13_lv_nmos w=2.5u l=1u ng=5 m=6
xnb2 d2 ib vss vss sg13_lv_nmos w=2.5u l=1u ng=5 m=12
xnb3 d3 ib vss vss sg13_lv_nmos w=2.5u l=1u ng=5 m=24

* bit switches
* A high code bit turns its sink on with no inverter. The switch sources sit near 0.5 V, so they
* keep 0.6 V of drive at ss. They are five times the width they had at one diode unit.
xs0 vbp t0 d0 vss sg13_lv_nmos w=5u l=0.13u
xs1 vbp t1 d1 vss sg13_lv_nmos w=5u l=0.13u
xs2 vbp t2 d2 vss sg13_lv_nmos w=10u l=0.13u
xs3 vbp t3 d3 vss sg13_lv_nmos w=20u l=0.13u

* Five tail units as the diode, each at the reference current, so vbp keeps its level. One unit
* against the 80 of the two core tails settled with 12 ns; five bring it near 2.5 ns.
xpvbp vbp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=5
.ends
