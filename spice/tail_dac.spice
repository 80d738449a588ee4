* 4-bit tail-current DAC, 50 to 150 uA into the vbt unit diode
.subckt tail_dac vdd vss ib t3 t2 t1 t0 vbt

* input and flip to PMOS
xnin ib ib vss vss sg13_lv_nmos w=4u l=2u $ sinks the 20 uA ib, long for matching
xnflip pbias ib vss vss sg13_lv_nmos w=3.6u l=2u $ 0.9 of xnin trims the gain error from VDS mismatch in the mirrors
xpdio pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u m=6 $ 6 units of 3.33 uA, wide for low VSG at ss

* base and binary sources, LSB of 2 units
xpbase vbt pbias vdd vdd sg13_lv_pmos w=8u l=2u m=15 $ 50 uA at code 0
xpb0 d0 pbias vdd vdd sg13_lv_pmos w=8u l=2u m=2 $ 6.7 uA
xpb1 d1 pbias vdd vdd sg13_lv_pmos w=8u l=2u m=4 $ 13 uA
xpb2 d2 pbias vdd vdd sg13_lv_pmos w=8u l=2u m=8 $ 27 uA
xpb3 d3 pbias vdd vdd sg13_lv_pmos w=8u l=2u m=16 $ 53 uA

* bit switches
* NMOS, so a high code bit turns its source on with no inverter. They are wide because the source sits
* at vbt and the gate sees only 0.6 V of drive at ss.
xs0 d0 t0 vbt vss sg13_lv_nmos w=2u l=0.13u $ scaled with the bit current from xs1 up
xs1 d1 t1 vbt vss sg13_lv_nmos w=2u l=0.13u
xs2 d2 t2 vbt vss sg13_lv_nmos w=4u l=0.13u
xs3 d3 t3 vbt vss sg13_lv_nmos w=8u l=0.13u

* tail unit diode
xnvbt vbt vbt vss vss sg13_lv_nmos w=10u l=0.5u $ one unit of the m=40 core tail
.ends
