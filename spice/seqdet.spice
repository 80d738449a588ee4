* Sequence detector: a CML flop on the tanks that samples Q on the falling edge of I
.subckt seqdet ck_p ck_n d_p d_n q en vdd vss

* bias, off with en
xen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw bt enb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrb bt ib vss rhigh w=0.5u l=6u  $ about 16 k, some 40 uA into the diode
xmb ib ib vss vss sg13_lv_nmos w=1u l=0.13u  $ unit for the 2x clock devices
xrd1 bt vd vss rhigh w=0.5u l=5u  $ with xrd2, data gates near 0.75 of the supply
xrd2 vd vss vss rhigh w=0.5u l=15u
xcvd vd vss cap_cmim w=5u l=5u  $ holds vd against the kick of both data gates

* AC coupling from the tanks
* The tanks swing 0.3 V a side at every corner, where the lane clocks swing as little as 90 mV.
* The clock devices are mirrors of xmb with no tail below them, so that swing switches the track
* and hold branches fully and the stack keeps its headroom at 1.14 V.
xcgp ck_p gp cap_cmim w=2.6u l=2.6u  $ 10 fF, about three times the two gates behind it
xcgn ck_n gn cap_cmim w=2.6u l=2.6u
xcdp d_p dp cap_cmim w=2u l=2u  $ 6 fF, about four times the data gate
xcdn d_n dn cap_cmim w=2u l=2u
xrgp ib gp vss rhigh w=0.5u l=8u  $ about 22 k
xrgn ib gn vss rhigh w=0.5u l=8u
xrdp vd dp vss rhigh w=0.5u l=8u
xrdn vd dn vss rhigh w=0.5u l=8u

* master latch, tracks Q while I is high and holds it from the falling edge of I
xm1 ma dp cm vss sg13_lv_nmos w=1u l=0.13u
xm2 mb dn cm vss sg13_lv_nmos w=1u l=0.13u
xm3 ma mb hm vss sg13_lv_nmos w=1u l=0.13u
xm4 mb ma hm vss sg13_lv_nmos w=1u l=0.13u
xm5 cm gp vss vss sg13_lv_nmos w=2u l=0.13u
xm6 hm gn vss vss sg13_lv_nmos w=2u l=0.13u
xrma vdd ma vss rppd w=0.5u l=8u  $ about 4.4 k
xrmb vdd mb vss rppd w=0.5u l=8u

* slave latch, tracks while I is low, so its outputs hold one level while the sequence stands
xs1 sb ma cs vss sg13_lv_nmos w=1u l=0.13u
xs2 sa mb cs vss sg13_lv_nmos w=1u l=0.13u
xs3 sa sb hs vss sg13_lv_nmos w=1u l=0.13u
xs4 sb sa hs vss sg13_lv_nmos w=1u l=0.13u
xs5 cs gn vss vss sg13_lv_nmos w=2u l=0.13u
xs6 hs gp vss vss sg13_lv_nmos w=2u l=0.13u
xrsa vdd sa vss rppd w=0.5u l=8u
xrsb vdd sb vss rppd w=0.5u l=8u

* CML to CMOS, a static level, so slow devices do
xo1 om sa ot vss sg13_lv_nmos w=1u l=0.13u
xo2 oo sb ot vss sg13_lv_nmos w=1u l=0.13u
xo3 ot ib vss vss sg13_lv_nmos w=1u l=0.13u
xo4 om om vdd vdd sg13_lv_pmos w=2u l=0.13u
xo5 oo om vdd vdd sg13_lv_pmos w=2u l=0.13u

* output, high when Q lags I
xqn q oo vss vss sg13_lv_nmos w=0.74u l=0.13u
xqp q oo vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends
