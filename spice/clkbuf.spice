* CML to CMOS clock buffer for one lane phase
.subckt clkbuf in_p in_n out ib vdd vss

* AC coupling into self-biased inverters
* Each feedback resistor holds its inverter at its own trip point, so the sine is cut at its
* crossing and the inverter offset does not skew the edge.
xcp in_p gp cap_cmim w=6u l=6u  $ 54 fF, about 5x the inverter gate
xcn in_n gn cap_cmim w=6u l=6u
xfp ap gp vss rhigh w=0.5u l=8u  $ about 25 k, corner near 120 MHz
xfn an gn vss rhigh w=0.5u l=8u
xipn ap gp vss vss sg13_lv_nmos w=2u l=0.13u
xipp ap gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinn an gn vss vss sg13_lv_nmos w=2u l=0.13u
xinp an gn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* keeper, a cross-coupled pair on a tail mirrored from ib
* It keeps ap and an complementary and sharpens the crossing.
xmb ib ib vss vss sg13_lv_nmos w=1u l=0.13u
xk1 ap an kt vss sg13_lv_nmos w=1u l=0.13u
xk2 an ap kt vss sg13_lv_nmos w=1u l=0.13u
xk3 kt ib vss vss sg13_lv_nmos w=4u l=0.13u ng=2  $ 80 uA

* drivers from an, fanout near 2
* The in_p half stays unloaded. Ib and Qb take the inputs swapped, so each tank node still
* sees one loaded and one unloaded half.
xc1n c1 an vss vss sg13_lv_nmos w=1.5u l=0.13u
xc1p c1 an vdd vdd sg13_lv_pmos w=3u l=0.13u
xc2n c2 c1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xc2p c2 c1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=3
xc3n c3 c2 vss vss sg13_lv_nmos w=8u l=0.13u ng=3
xc3p c3 c2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=6
xc4n out c3 vss vss sg13_lv_nmos w=18u l=0.13u ng=6  $ four samplers and 600 um of route, about 130 fF
xc4p out c3 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12
.ends
