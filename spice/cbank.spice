* cbank: 5-bit binary coarse banks of both tanks
.subckt cbank i_p i_n q_p q_n c4 c3 c2 c1 c0 vdd vss

* switch drivers, a set bit opens its switches and lifts their drains
xinv4 on4 c4 vdd vss sg13g2_inv_4
xinv3 on3 c3 vdd vss sg13g2_inv_4
xinv2 on2 c2 vdd vss sg13g2_inv_2
xinv1 on1 c1 vdd vss sg13g2_inv_1
xinv0 on0 c0 vdd vss sg13g2_inv_1

* lift rail
* An open drain carries about 0.88 of the tank swing on top of its lift level, so the lift
* inverters run from 0.58 vdd (0.70 V at tt) rather than vdd to keep gate to drain under 1.5 V.
xrlt vdd vlift vss rhigh w=0.5u l=16.8u $ with xrlb, 10 uA
xrlb vlift vss vss rhigh w=0.5u l=23.2u
xclift vlift vss cap_cmim w=20u l=20u $ 0.6 pF against the drain steps
xlift4 lift4 on4 vlift vss sg13g2_inv_1
xlift3 lift3 on3 vlift vss sg13g2_inv_1
xlift2 lift2 on2 vlift vss sg13g2_inv_1
xlift1 lift1 on1 vlift vss sg13g2_inv_1
xlift0 lift0 on0 vlift vss sg13g2_inv_1

* Unit: 36 fF MIM on a 24 um switch, Q about 40 when on. The bottom plate faces the tank to keep
* its substrate load off the switch drain. An open switch has its drain pulled up by the lift
* inverter, and the resistor shrinks as 1/2^k so every bit settles in about 5 ns.
* bit 4
xc4_i_p d4_i_p i_p cap_cmim w=24u l=16u
xs4_i_p d4_i_p on4 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=16
xr4_i_p d4_i_p lift4 vss rhigh w=0.5u l=1.9u
xwd4_i_p d4_i_p vss cparasitic c=24f
xwb4_i_p i_p vss cparasitic c=11.5f
xc4_i_n d4_i_n i_n cap_cmim w=24u l=16u
xs4_i_n d4_i_n on4 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=16
xr4_i_n d4_i_n lift4 vss rhigh w=0.5u l=1.9u
xwd4_i_n d4_i_n vss cparasitic c=24f
xwb4_i_n i_n vss cparasitic c=11.5f
xc4_q_p d4_q_p q_p cap_cmim w=24u l=16u
xs4_q_p d4_q_p on4 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=16
xr4_q_p d4_q_p lift4 vss rhigh w=0.5u l=1.9u
xwd4_q_p d4_q_p vss cparasitic c=24f
xwb4_q_p q_p vss cparasitic c=11.5f
xc4_q_n d4_q_n q_n cap_cmim w=24u l=16u
xs4_q_n d4_q_n on4 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=16
xr4_q_n d4_q_n lift4 vss rhigh w=0.5u l=1.9u
xwd4_q_n d4_q_n vss cparasitic c=24f
xwb4_q_n q_n vss cparasitic c=11.5f

* bit 3
xc3_i_p d3_i_p i_p cap_cmim w=12u l=16u
xs3_i_p d3_i_p on3 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=8
xr3_i_p d3_i_p lift3 vss rhigh w=0.5u l=3.75u
xwd3_i_p d3_i_p vss cparasitic c=12f
xwb3_i_p i_p vss cparasitic c=5.76f
xc3_i_n d3_i_n i_n cap_cmim w=12u l=16u
xs3_i_n d3_i_n on3 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=8
xr3_i_n d3_i_n lift3 vss rhigh w=0.5u l=3.75u
xwd3_i_n d3_i_n vss cparasitic c=12f
xwb3_i_n i_n vss cparasitic c=5.76f
xc3_q_p d3_q_p q_p cap_cmim w=12u l=16u
xs3_q_p d3_q_p on3 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=8
xr3_q_p d3_q_p lift3 vss rhigh w=0.5u l=3.75u
xwd3_q_p d3_q_p vss cparasitic c=12f
xwb3_q_p q_p vss cparasitic c=5.76f
xc3_q_n d3_q_n q_n cap_cmim w=12u l=16u
xs3_q_n d3_q_n on3 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=8
xr3_q_n d3_q_n lift3 vss rhigh w=0.5u l=3.75u
xwd3_q_n d3_q_n vss cparasitic c=12f
xwb3_q_n q_n vss cparasitic c=5.76f

* bit 2
xc2_i_p d2_i_p i_p cap_cmim w=12u l=8u
xs2_i_p d2_i_p on2 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=4
xr2_i_p d2_i_p lift2 vss rhigh w=0.5u l=7.5u
xwd2_i_p d2_i_p vss cparasitic c=6f
xwb2_i_p i_p vss cparasitic c=2.88f
xc2_i_n d2_i_n i_n cap_cmim w=12u l=8u
xs2_i_n d2_i_n on2 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=4
xr2_i_n d2_i_n lift2 vss rhigh w=0.5u l=7.5u
xwd2_i_n d2_i_n vss cparasitic c=6f
xwb2_i_n i_n vss cparasitic c=2.88f
xc2_q_p d2_q_p q_p cap_cmim w=12u l=8u
xs2_q_p d2_q_p on2 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=4
xr2_q_p d2_q_p lift2 vss rhigh w=0.5u l=7.5u
xwd2_q_p d2_q_p vss cparasitic c=6f
xwb2_q_p q_p vss cparasitic c=2.88f
xc2_q_n d2_q_n q_n cap_cmim w=12u l=8u
xs2_q_n d2_q_n on2 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=4
xr2_q_n d2_q_n lift2 vss rhigh w=0.5u l=7.5u
xwd2_q_n d2_q_n vss cparasitic c=6f
xwb2_q_n q_n vss cparasitic c=2.88f

* bit 1
xc1_i_p d1_i_p i_p cap_cmim w=6u l=8u
xs1_i_p d1_i_p on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=2
xr1_i_p d1_i_p lift1 vss rhigh w=0.5u l=15u
xwd1_i_p d1_i_p vss cparasitic c=3f
xwb1_i_p i_p vss cparasitic c=1.44f
xc1_i_n d1_i_n i_n cap_cmim w=6u l=8u
xs1_i_n d1_i_n on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=2
xr1_i_n d1_i_n lift1 vss rhigh w=0.5u l=15u
xwd1_i_n d1_i_n vss cparasitic c=3f
xwb1_i_n i_n vss cparasitic c=1.44f
xc1_q_p d1_q_p q_p cap_cmim w=6u l=8u
xs1_q_p d1_q_p on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=2
xr1_q_p d1_q_p lift1 vss rhigh w=0.5u l=15u
xwd1_q_p d1_q_p vss cparasitic c=3f
xwb1_q_p q_p vss cparasitic c=1.44f
xc1_q_n d1_q_n q_n cap_cmim w=6u l=8u
xs1_q_n d1_q_n on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=2
xr1_q_n d1_q_n lift1 vss rhigh w=0.5u l=15u
xwd1_q_n d1_q_n vss cparasitic c=3f
xwb1_q_n q_n vss cparasitic c=1.44f

* bit 0
xc0_i_p d0_i_p i_p cap_cmim w=6u l=4u
xs0_i_p d0_i_p on0 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
xr0_i_p d0_i_p lift0 vss rhigh w=0.5u l=30u
xwd0_i_p d0_i_p vss cparasitic c=1.5f
xwb0_i_p i_p vss cparasitic c=0.72f
xc0_i_n d0_i_n i_n cap_cmim w=6u l=4u
xs0_i_n d0_i_n on0 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
xr0_i_n d0_i_n lift0 vss rhigh w=0.5u l=30u
xwd0_i_n d0_i_n vss cparasitic c=1.5f
xwb0_i_n i_n vss cparasitic c=0.72f
xc0_q_p d0_q_p q_p cap_cmim w=6u l=4u
xs0_q_p d0_q_p on0 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
xr0_q_p d0_q_p lift0 vss rhigh w=0.5u l=30u
xwd0_q_p d0_q_p vss cparasitic c=1.5f
xwb0_q_p q_p vss cparasitic c=0.72f
xc0_q_n d0_q_n q_n cap_cmim w=6u l=4u
xs0_q_n d0_q_n on0 vss vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
xr0_q_n d0_q_n lift0 vss rhigh w=0.5u l=30u
xwd0_q_n d0_q_n vss cparasitic c=1.5f
xwb0_q_n q_n vss cparasitic c=0.72f

* fixed tank capacitance, across each tank as antiparallel pairs
xfix1_i i_p i_n cap_cmim w=12.94u l=12.94u
xfix2_i i_n i_p cap_cmim w=12.94u l=12.94u
xfix1_q q_p q_n cap_cmim w=12.94u l=12.94u
xfix2_q q_n q_p cap_cmim w=12.94u l=12.94u
.ends
