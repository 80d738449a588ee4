* cbank: 5-bit binary coarse banks of both tanks, drawn as one block (layout/cbank.py)
.subckt cbank i_p i_n q_p q_n c4 c3 c2 c1 c0 vdd vss

* switch drivers, a set bit opens its switches and lifts their drains
xinv4 on4 c4 vdd vss sg13g2_inv_4
xinv3 on3 c3 vdd vss sg13g2_inv_4
xinv2 on2 c2 vdd vss sg13g2_inv_2
xinv1 on1 c1 vdd vss sg13g2_inv_1
xinv0 on0 c0 vdd vss sg13g2_inv_1

* lift rail
* An open drain carries about 0.88 of the tank swing on top of its lift level, so the lift
* inverters run from vdd less one NMOS gate-source drop (0.68 V at tt) rather than vdd, to keep
* gate to drain under 1.5 V. The follower sources the drains' charge when a bit opens or the tank's
* common mode drops at start. The resistor divider it replaces (29 kohm against the open drains)
* left a newly opened bit 4 near ground for over 25 ns, with its switches rectifying the swing.
xnlift vdd vdd vlift vss sg13_lv_nmos w=40u l=0.13u ng=20 $ wide for a low output resistance, 2 um fingers for the centre band
xrlq vlift vss vss rhigh w=0.5u l=1.6u $ follower bias, about 120 uA, so the rail stays near 400 ohm with every bit open
xclift vlift vss cap_cmim w=20u l=20u $ 0.6 pF for the first edge of a drain step
xlift4 lift4 on4 vlift vss sg13g2_inv_16 $ sized to the cells each line lifts, 16 on bit 4
xlift3 lift3 on3 vlift vss sg13g2_inv_8
xlift2 lift2 on2 vlift vss sg13g2_inv_4
xlift1 lift1 on1 vlift vss sg13g2_inv_2
xlift0 lift0 on0 vlift vss sg13g2_inv_1

* Cells of 1, 2 and 4 LSB units. A unit is 33.75 fF of MIM on a 24 um switch, Q about 40 when on,
* and its drain is lifted through 30 um of rhigh, so every cell settles in about 5 ns. The bottom
* plate faces the tank to keep its substrate load off the switch drain. The unit is smaller than the
* 36 fF first drawn because the drain's own 30 fF or so stays in series with an open switch's MIM,
* and at 36 fF the coarse step left the fine bank only 1.47 steps of span at ss on the extraction.
* Bit 4 is four cells and bits 1 to 3 two, placed about the centre of each tank node's row.

* bit 4, 4 cells of 4 units a tank node
xc4a_i_p d4a_i_p i_p cap_cmim w=12u l=7.5u
xs4a_i_p d4a_i_p on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4a_i_p d4a_i_p lift4 vss rhigh w=0.5u l=7.5u
xc4b_i_p d4b_i_p i_p cap_cmim w=12u l=7.5u
xs4b_i_p d4b_i_p on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4b_i_p d4b_i_p lift4 vss rhigh w=0.5u l=7.5u
xc4c_i_p d4c_i_p i_p cap_cmim w=12u l=7.5u
xs4c_i_p d4c_i_p on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4c_i_p d4c_i_p lift4 vss rhigh w=0.5u l=7.5u
xc4d_i_p d4d_i_p i_p cap_cmim w=12u l=7.5u
xs4d_i_p d4d_i_p on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4d_i_p d4d_i_p lift4 vss rhigh w=0.5u l=7.5u
xc4a_i_n d4a_i_n i_n cap_cmim w=12u l=7.5u
xs4a_i_n d4a_i_n on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4a_i_n d4a_i_n lift4 vss rhigh w=0.5u l=7.5u
xc4b_i_n d4b_i_n i_n cap_cmim w=12u l=7.5u
xs4b_i_n d4b_i_n on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4b_i_n d4b_i_n lift4 vss rhigh w=0.5u l=7.5u
xc4c_i_n d4c_i_n i_n cap_cmim w=12u l=7.5u
xs4c_i_n d4c_i_n on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4c_i_n d4c_i_n lift4 vss rhigh w=0.5u l=7.5u
xc4d_i_n d4d_i_n i_n cap_cmim w=12u l=7.5u
xs4d_i_n d4d_i_n on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4d_i_n d4d_i_n lift4 vss rhigh w=0.5u l=7.5u
xc4a_q_p d4a_q_p q_p cap_cmim w=12u l=7.5u
xs4a_q_p d4a_q_p on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4a_q_p d4a_q_p lift4 vss rhigh w=0.5u l=7.5u
xc4b_q_p d4b_q_p q_p cap_cmim w=12u l=7.5u
xs4b_q_p d4b_q_p on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4b_q_p d4b_q_p lift4 vss rhigh w=0.5u l=7.5u
xc4c_q_p d4c_q_p q_p cap_cmim w=12u l=7.5u
xs4c_q_p d4c_q_p on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4c_q_p d4c_q_p lift4 vss rhigh w=0.5u l=7.5u
xc4d_q_p d4d_q_p q_p cap_cmim w=12u l=7.5u
xs4d_q_p d4d_q_p on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4d_q_p d4d_q_p lift4 vss rhigh w=0.5u l=7.5u
xc4a_q_n d4a_q_n q_n cap_cmim w=12u l=7.5u
xs4a_q_n d4a_q_n on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4a_q_n d4a_q_n lift4 vss rhigh w=0.5u l=7.5u
xc4b_q_n d4b_q_n q_n cap_cmim w=12u l=7.5u
xs4b_q_n d4b_q_n on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4b_q_n d4b_q_n lift4 vss rhigh w=0.5u l=7.5u
xc4c_q_n d4c_q_n q_n cap_cmim w=12u l=7.5u
xs4c_q_n d4c_q_n on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4c_q_n d4c_q_n lift4 vss rhigh w=0.5u l=7.5u
xc4d_q_n d4d_q_n q_n cap_cmim w=12u l=7.5u
xs4d_q_n d4d_q_n on4 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr4d_q_n d4d_q_n lift4 vss rhigh w=0.5u l=7.5u

* bit 3, 2 cells of 4 units a tank node
xc3a_i_p d3a_i_p i_p cap_cmim w=12u l=7.5u
xs3a_i_p d3a_i_p on3 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr3a_i_p d3a_i_p lift3 vss rhigh w=0.5u l=7.5u
xc3b_i_p d3b_i_p i_p cap_cmim w=12u l=7.5u
xs3b_i_p d3b_i_p on3 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr3b_i_p d3b_i_p lift3 vss rhigh w=0.5u l=7.5u
xc3a_i_n d3a_i_n i_n cap_cmim w=12u l=7.5u
xs3a_i_n d3a_i_n on3 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr3a_i_n d3a_i_n lift3 vss rhigh w=0.5u l=7.5u
xc3b_i_n d3b_i_n i_n cap_cmim w=12u l=7.5u
xs3b_i_n d3b_i_n on3 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr3b_i_n d3b_i_n lift3 vss rhigh w=0.5u l=7.5u
xc3a_q_p d3a_q_p q_p cap_cmim w=12u l=7.5u
xs3a_q_p d3a_q_p on3 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr3a_q_p d3a_q_p lift3 vss rhigh w=0.5u l=7.5u
xc3b_q_p d3b_q_p q_p cap_cmim w=12u l=7.5u
xs3b_q_p d3b_q_p on3 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr3b_q_p d3b_q_p lift3 vss rhigh w=0.5u l=7.5u
xc3a_q_n d3a_q_n q_n cap_cmim w=12u l=7.5u
xs3a_q_n d3a_q_n on3 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr3a_q_n d3a_q_n lift3 vss rhigh w=0.5u l=7.5u
xc3b_q_n d3b_q_n q_n cap_cmim w=12u l=7.5u
xs3b_q_n d3b_q_n on3 vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xr3b_q_n d3b_q_n lift3 vss rhigh w=0.5u l=7.5u

* bit 2, 2 cells of 2 units a tank node
xc2a_i_p d2a_i_p i_p cap_cmim w=6u l=7.5u
xs2a_i_p d2a_i_p on2 vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xr2a_i_p d2a_i_p lift2 vss rhigh w=0.5u l=15u
xc2b_i_p d2b_i_p i_p cap_cmim w=6u l=7.5u
xs2b_i_p d2b_i_p on2 vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xr2b_i_p d2b_i_p lift2 vss rhigh w=0.5u l=15u
xc2a_i_n d2a_i_n i_n cap_cmim w=6u l=7.5u
xs2a_i_n d2a_i_n on2 vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xr2a_i_n d2a_i_n lift2 vss rhigh w=0.5u l=15u
xc2b_i_n d2b_i_n i_n cap_cmim w=6u l=7.5u
xs2b_i_n d2b_i_n on2 vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xr2b_i_n d2b_i_n lift2 vss rhigh w=0.5u l=15u
xc2a_q_p d2a_q_p q_p cap_cmim w=6u l=7.5u
xs2a_q_p d2a_q_p on2 vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xr2a_q_p d2a_q_p lift2 vss rhigh w=0.5u l=15u
xc2b_q_p d2b_q_p q_p cap_cmim w=6u l=7.5u
xs2b_q_p d2b_q_p on2 vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xr2b_q_p d2b_q_p lift2 vss rhigh w=0.5u l=15u
xc2a_q_n d2a_q_n q_n cap_cmim w=6u l=7.5u
xs2a_q_n d2a_q_n on2 vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xr2a_q_n d2a_q_n lift2 vss rhigh w=0.5u l=15u
xc2b_q_n d2b_q_n q_n cap_cmim w=6u l=7.5u
xs2b_q_n d2b_q_n on2 vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xr2b_q_n d2b_q_n lift2 vss rhigh w=0.5u l=15u

* bit 1, 2 cells of 1 unit a tank node
xc1a_i_p d1a_i_p i_p cap_cmim w=6u l=3.75u
xs1a_i_p d1a_i_p on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr1a_i_p d1a_i_p lift1 vss rhigh w=0.5u l=30u
xc1b_i_p d1b_i_p i_p cap_cmim w=6u l=3.75u
xs1b_i_p d1b_i_p on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr1b_i_p d1b_i_p lift1 vss rhigh w=0.5u l=30u
xc1a_i_n d1a_i_n i_n cap_cmim w=6u l=3.75u
xs1a_i_n d1a_i_n on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr1a_i_n d1a_i_n lift1 vss rhigh w=0.5u l=30u
xc1b_i_n d1b_i_n i_n cap_cmim w=6u l=3.75u
xs1b_i_n d1b_i_n on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr1b_i_n d1b_i_n lift1 vss rhigh w=0.5u l=30u
xc1a_q_p d1a_q_p q_p cap_cmim w=6u l=3.75u
xs1a_q_p d1a_q_p on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr1a_q_p d1a_q_p lift1 vss rhigh w=0.5u l=30u
xc1b_q_p d1b_q_p q_p cap_cmim w=6u l=3.75u
xs1b_q_p d1b_q_p on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr1b_q_p d1b_q_p lift1 vss rhigh w=0.5u l=30u
xc1a_q_n d1a_q_n q_n cap_cmim w=6u l=3.75u
xs1a_q_n d1a_q_n on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr1a_q_n d1a_q_n lift1 vss rhigh w=0.5u l=30u
xc1b_q_n d1b_q_n q_n cap_cmim w=6u l=3.75u
xs1b_q_n d1b_q_n on1 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr1b_q_n d1b_q_n lift1 vss rhigh w=0.5u l=30u

* bit 0, 1 cell of 1 unit a tank node
xc0a_i_p d0a_i_p i_p cap_cmim w=6u l=3.75u
xs0a_i_p d0a_i_p on0 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr0a_i_p d0a_i_p lift0 vss rhigh w=0.5u l=30u
xc0a_i_n d0a_i_n i_n cap_cmim w=6u l=3.75u
xs0a_i_n d0a_i_n on0 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr0a_i_n d0a_i_n lift0 vss rhigh w=0.5u l=30u
xc0a_q_p d0a_q_p q_p cap_cmim w=6u l=3.75u
xs0a_q_p d0a_q_p on0 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr0a_q_p d0a_q_p lift0 vss rhigh w=0.5u l=30u
xc0a_q_n d0a_q_n q_n cap_cmim w=6u l=3.75u
xs0a_q_n d0a_q_n on0 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xr0a_q_n d0a_q_n lift0 vss rhigh w=0.5u l=30u

* fixed tank capacitance, across each tank as antiparallel pairs
xfix1_i i_p i_n cap_cmim w=12.34u l=12.34u
xfix2_i i_n i_p cap_cmim w=12.34u l=12.34u
xfix1_q q_p q_n cap_cmim w=12.34u l=12.34u
xfix2_q q_n q_p cap_cmim w=12.34u l=12.34u
.ends
