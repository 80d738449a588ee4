* 4-bit tail-current DAC, about 35 to 150 uA through the vbp unit diode
.subckt tail_dac vdd vss ib t3 t2 t1 t0 vbp

* input, eight units of 2.5 uA
xnin ib ib vss vss sg13_lv_nmos w=1u l=2u m=8 $ sinks the 20 uA ib, long for matching

* base and binary sinks, LSB of 3 units (7.5 uA)
xnbase vbp ib vss vss sg13_lv_nmos w=1u l=2u m=14 $ 35 uA at code 0
xnb0 d0 ib vss vss sg13_lv_nmos w=1u l=2u m=3
xnb1 d1 ib vss vss sg13_lv_nmos w=1u l=2u m=6
xnb2 d2 ib vss vss sg13_lv_nmos w=1u l=2u m=12
xnb3 d3 ib vss vss sg13_lv_nmos w=1u l=2u m=24

* bit switches
* A high code bit turns its sink on with no inverter. The switch sources sit near 0.5 V, so they
* keep 0.6 V of drive at ss.
xs0 vbp t0 d0 vss sg13_lv_nmos w=1u l=0.13u
xs1 vbp t1 d1 vss sg13_lv_nmos w=1u l=0.13u
xs2 vbp t2 d2 vss sg13_lv_nmos w=2u l=0.13u
xs3 vbp t3 d3 vss sg13_lv_nmos w=4u l=0.13u

* tail unit diode
xpvbp vbp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u $ one unit of the m=40 core tail
.ends
