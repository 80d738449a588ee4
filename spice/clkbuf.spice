* CML to CMOS clock buffer for one lane phase
.subckt clkbuf in_p in_n out ib vdd vss

* AC coupling into self-biased inverters
* Each feedback resistor holds its inverter near its own trip point, so the sine is cut at its
* crossing and the inverter offset does not skew the edge.
xcp in_p gp cap_cmim w=6u l=6u  $ 54 fF, about 5x the inverter gate
xcn in_n gn cap_cmim w=6u l=6u
xfp ap gp vss rhigh w=0.5u l=8u  $ about 25 k, corner near 120 MHz
xfn an gn vss rhigh w=0.5u l=8u
xipn ap gp vss vss sg13_lv_nmos w=2u l=0.13u
xipp ap gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinn an gn vss vss sg13_lv_nmos w=2u l=0.13u
xinp an gn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* second self-biased stage
* The in_n half is a dummy that gives both tank nodes the same load. Ib and Qb take the inputs
* swapped, so each tank node sees one driving and one dummy half.
xbcp ap hp cap_cmim w=7u l=7u  $ 74 fF, about 4x the stage gate
xbcn an hn cap_cmim w=7u l=7u
xbfp bp hp vss rhigh w=0.5u l=8u
xbfn bn hn vss rhigh w=0.5u l=8u
xbpn bp hp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbpp bp hp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xbnn bn hn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbnp bn hn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* third self-biased stage
* A plain inverter here met the slow edge of bp at its own mismatched trip point and doubled the
* delay spread. Self-biased, it also keeps the duty cycle near 50 % at ss.
xccp bp kp cap_cmim w=10u l=10u  $ 150 fF, about 4x the stage gate
xcfp c1 kp vss rhigh w=0.5u l=8u
xc1n c1 kp vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xc1p c1 kp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8

* output driver
xc2n out c1 vss vss sg13_lv_nmos w=18u l=0.13u ng=6  $ four samplers and 600 um of route, about 130 fF
xc2p out c1 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=12

* bias sink
* No stage takes a tail current. The diode keeps the bias output in saturation as in the other
* consumers of the mirror.
xmb ib ib vss vss sg13_lv_nmos w=1u l=0.13u
.ends
