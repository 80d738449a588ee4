* CML divide-by-2 on the I tank with a CMOS output
.subckt div2_cml i_p i_n ck2 ib vdd vss

* bias, ib sinks in a diode and sets the clock-device gates
xmb ib ib vss vss sg13_lv_nmos w=1u l=0.13u  $ unit for the 4x clock devices
xcp i_p gp cap_cmim w=8u l=8u  $ 96 fF, 8x the gate load
xcn i_n gn cap_cmim w=8u l=8u
xrp ib gp vss rhigh w=0.5u l=8u  $ about 25 k, corner near 60 MHz
xrn ib gn vss rhigh w=0.5u l=8u

* master latch, tracks while gp is high
* The clock devices are mirrors of xmb with no tail below them, so the large AC swing
* switches them fully and the stack keeps its headroom at 1.14 V.
xm1 ma sa cm vss sg13_lv_nmos w=2u l=0.13u
xm2 mb sb cm vss sg13_lv_nmos w=2u l=0.13u
xm3 ma mb hm vss sg13_lv_nmos w=2u l=0.13u
xm4 mb ma hm vss sg13_lv_nmos w=2u l=0.13u
xm5 cm gp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xm6 hm gn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xrma vdd ma vss rppd w=1u l=8u  $ 2.2 k, divides down to 0.3 V peak at ss
xrmb vdd mb vss rppd w=1u l=8u

* slave latch, tracks while gn is high, fed back inverted
xs1 sb ma cs vss sg13_lv_nmos w=2u l=0.13u
xs2 sa mb cs vss sg13_lv_nmos w=2u l=0.13u
xs3 sa sb hs vss sg13_lv_nmos w=2u l=0.13u
xs4 sb sa hs vss sg13_lv_nmos w=2u l=0.13u
xs5 cs gn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xs6 hs gp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xrsa vdd sa vss rppd w=1u l=8u
xrsb vdd sb vss rppd w=1u l=8u

* CML to CMOS
xo1 om sa ot vss sg13_lv_nmos w=1u l=0.13u
xo2 oo sb ot vss sg13_lv_nmos w=1u l=0.13u
xo3 ot ib vss vss sg13_lv_nmos w=5u l=0.13u ng=2  $ 100 uA
xo4 om om vdd vdd sg13_lv_pmos w=2u l=0.13u
xo5 oo om vdd vdd sg13_lv_pmos w=2u l=0.13u

* clock driver for eight TSPC flops
xi1n ob oo vss vss sg13_lv_nmos w=0.75u l=0.13u
xi1p ob oo vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xi2n ck2 ob vss vss sg13_lv_nmos w=3u l=0.13u  $ about 60 fF of clock pins
xi2p ck2 ob vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends
