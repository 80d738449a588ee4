* CML to CMOS clock buffer for one lane phase
.subckt clkbuf in_p in_n out ib vdd vss

* gate bias
xrb1 vdd vg vss rhigh w=0.5u l=10u  $ with xrb2, vg near 0.7 V at about 18 uA
xrb2 vg vss vss rhigh w=0.5u l=14u
xcb vg vss cap_cmim w=10u l=10u  $ 150 fF holds vg against the gate kick

* AC coupling
* The pair is all that the tank sees, and it loads both nodes alike, so Ib and Qb can swap the
* inputs without a dummy.
xcp in_p gp cap_cmim w=6u l=6u  $ 54 fF, about twice the gate side, so the gate keeps 60 % of the swing
xcn in_n gn cap_cmim w=6u l=6u
xrp gp vg vss rhigh w=0.5u l=8u  $ about 22 k, corner near 130 MHz
xrn gn vg vss rhigh w=0.5u l=8u

* CML stage
* The kit draws 2 nm of length mismatch for every instance whatever its width, so each side is
* two instances at 0.2 um rather than one at minimum length.
xa1 on gp tail vss sg13_lv_nmos w=6u l=0.2u ng=2  $ 2.4 um2 a side, about 2.5 mV of offset
xa2 on gp tail vss sg13_lv_nmos w=6u l=0.2u ng=2
xb1 op gn tail vss sg13_lv_nmos w=6u l=0.2u ng=2
xb2 op gn tail vss sg13_lv_nmos w=6u l=0.2u ng=2
xlp vdd op vss rppd w=2u l=5u  $ about 570 ohm, 0.57 V a side when fully switched
xln vdd on vss rppd w=2u l=5u

* tail, 50 times ib
xmb ib ib vss vss sg13_lv_nmos w=4u l=1u  $ long, since its mismatch scales every stage of this buffer
xt1 tail ib vss vss sg13_lv_nmos w=50u l=1u ng=10
xt2 tail ib vss vss sg13_lv_nmos w=50u l=1u ng=10
xt3 tail ib vss vss sg13_lv_nmos w=50u l=1u ng=10
xt4 tail ib vss vss sg13_lv_nmos w=50u l=1u ng=10

* self-biased converter on the on side
* A load on one side only delays every buffer alike, which the phases do not see. This stage
* meets the slow single-ended CML edge, so its devices are at twice the minimum length and twice
* the width, in twelve instances because the kit draws its length mismatch once an instance.
* The feedback resistors are rppd: 5 % on any one of them moves the delay by about 0.2 ps, and
* rhigh at 0.5 x 4 um mismatches by about 4 %.
xkc on k cap_cmim w=12u l=12u  $ 216 fF, about 3x the stage gate
xkf c1 k vss rppd w=2u l=21u  $ about 2.7 k, a time constant near 0.8 ns with xkc
xk1n c1 k vss vss sg13_lv_nmos w=1u l=0.26u  $ 4x the area of a 1u/0.13u device, same W/L
xk1p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk2n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk2p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk3n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk3p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk4n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk4p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk5n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk5p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk6n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk6p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk7n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk7p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk8n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk8p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk9n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk9p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk10n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk10p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk11n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk11p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u
xk12n c1 k vss vss sg13_lv_nmos w=1u l=0.26u
xk12p c1 k vdd vdd sg13_lv_pmos w=2u l=0.26u

* second self-biased stage
* A plain inverter here met the slow edge of c1 at its own trip point and tripled the spread.
* Its NMOS threshold led the spread at 1u/0.13u, so the stage is now at twice the length and twice
* the width, four times the area at the same W/L.
xqc c1 q cap_cmim w=20u l=20u  $ 600 fF, about 3x the stage gate
xqf c2 q vss rppd w=2u l=21u  $ about 2.7 k, a time constant near 1.6 ns with xqc
xq1n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq1p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq2n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq2p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq3n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq3p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq4n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq4p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq5n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq5p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq6n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq6p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq7n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq7p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq8n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq8p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq9n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq9p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq10n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq10p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq11n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq11p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u
xq12n c2 q vss vss sg13_lv_nmos w=2u l=0.26u
xq12p c2 q vdd vdd sg13_lv_pmos w=4u l=0.26u

* driver, self-biased as well
* As a plain inverter it met the slow edge of c2 at its own trip point, which gave 3 ps of
* spread at ss.
xdc c2 g cap_cmim w=14u l=14u  $ 294 fF, about 3x the driver gate
xdf out g vss rppd w=1u l=21u  $ about 5.4 k, a time constant of 1.6 ns with xdc
xd1n out g vss vss sg13_lv_nmos w=1.5u l=0.13u  $ four samplers and 600 um of route, about 130 fF
xd2n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
xd3n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
xd4n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
xd5n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
xd6n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
xd7n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
xd8n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
xd9n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
xd10n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
xd11n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
xd12n out g vss vss sg13_lv_nmos w=1.5u l=0.13u
* The PMOS length led the driver's spread, so its PMOS is split into twice as many
* instances as the NMOS (the length mismatch is drawn once an instance).
xd1p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd2p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd3p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd4p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd5p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd6p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd7p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd8p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd9p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd10p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd11p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd12p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd13p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd14p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd15p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd16p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd17p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd18p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd19p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd20p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd21p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd22p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd23p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xd24p out g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
.ends
