* Clocked devices of one lane StrongARM sampler, as a clock load
.subckt sampler ck vdd vss
xt x ck vss vss sg13_lv_nmos w=4u l=0.13u  $ clock tail for an 8 Gb/s decision
xi1 p vdd x vss sg13_lv_nmos w=2u l=0.13u  $ input pair, gates held at vdd in place of data
xi2 n vdd x vss sg13_lv_nmos w=2u l=0.13u
xpp p ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ precharge pair
xpn n ck vdd vdd sg13_lv_pmos w=1u l=0.13u

* latch and output nodes hung on p and n
xcp p vss cparasitic c=4f
xcn n vss cparasitic c=4f
.ends
