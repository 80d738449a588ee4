* Clock load of a bbpd: its ref and div side alone, for the dummies on the clock buffers
.subckt bbpd_load ref div vdd vss

* divb and refb inverters
xdip divb div vdd vdd sg13_lv_pmos w=1u l=0.13u
xdin divb div vss vss sg13_lv_nmos w=0.5u l=0.13u
xpi refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xni refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u

* StrongARM front end
xtail tl ref vss vss sg13_lv_nmos w=4u l=0.13u
xinp xp div tl vss sg13_lv_nmos w=2u l=0.13u
xinn xn divb tl vss sg13_lv_nmos w=2u l=0.13u
xlnp sn sp xp vss sg13_lv_nmos w=2u l=0.13u
xlnn sp sn xn vss sg13_lv_nmos w=2u l=0.13u
xlpp sn sp vdd vdd sg13_lv_pmos w=1u l=0.13u
xlpn sp sn vdd vdd sg13_lv_pmos w=1u l=0.13u
xshort xp vdd xn vss sg13_lv_nmos w=0.3u l=0.13u

* precharge
xrsp sp ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrsn sn ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrxp xp ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrxn xn ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* inverters after the front end
xisp nsp sp vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xisn nsp sp vss vss sg13_lv_nmos w=0.74u l=0.13u
xinp2 nsn sn vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xinn2 nsn sn vss vss sg13_lv_nmos w=0.74u l=0.13u

* gates of the SR latch and of the retiming flop on refb, as loads alone
* The gate charge depends on the channel, so each device's drain and source sit where they rest in
* the locked state (q high, ar low, br high). xrn1's drain goes to vss all the same, because at vdd it
* drew current on every glitch of nsp that the real latch answers by flipping.
xgsn vss nsn vss vss sg13_lv_nmos w=0.74u l=0.13u
xgsp vdd nsn vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xgrn vss nsp vss vss sg13_lv_nmos w=0.74u l=0.13u
xgrp vdd nsp vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xgbn vss refb vss vss sg13_lv_nmos w=2u l=0.13u  $ xn3r and xn4r
xgbp vdd refb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ xp3r
xgbx vss refb vss vdd sg13_lv_pmos w=2u l=0.13u  $ xp2r, between ar and xr, both low
.ends
