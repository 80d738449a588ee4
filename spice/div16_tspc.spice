* Johnson divide-by-16 on the 2 GHz clock, TSPC flops
.subckt div16_tspc ck2 rst ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd vss

* clear
* rst holds a0 high, so zeros shift in and every ph is low after 8 clocks.
* It acts inside flop 0 because a gate on the nb7 feedback would become the slowest path.
xri rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u  $ minimum, rst is static
xrip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xrp a0 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ small, the pull-down of a0 is cut while it acts

* self-correcting input of flop 5, d5 = maj(ph4, ph0, ph5)
* Any of the 240 unused states joins the count within 13 clocks. The gate reads the nb nodes,
* an inverter ahead of ph, because it sits on the slowest path of the ring (3.3 GHz at ss).
xfa1 d5 nb4 fa vss sg13_lv_nmos w=0.5u l=0.13u  $ small, extra load on nb slows the flops more
xfb1 fa nb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfc d5 nb5 fc vss sg13_lv_nmos w=0.5u l=0.13u
xfa2 fc nb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xfb2 fc nb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xga1 fu nb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgb1 fu nb0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgc fu nb5 d5 vdd sg13_lv_pmos w=1u l=0.13u
xga2 fm nb4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgb2 fm nb0 d5 vdd sg13_lv_pmos w=1u l=0.13u

* flop 0, the DIV output
xp1_0 x0 nb7 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ series pair, sets the 3.3 GHz limit at ss
xp2_0 a0 ck2 x0 vdd sg13_lv_pmos w=2u l=0.13u
xn1_0 a0 nb7 r0 vss sg13_lv_nmos w=0.5u l=0.13u
xrn r0 rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3_0 b0 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ precharges b within the low half
xn2_0 b0 a0 y0 vss sg13_lv_nmos w=1u l=0.13u  $ evaluate stack, sets clock-to-q
xn3_0 y0 ck2 vss vss sg13_lv_nmos w=1u l=0.13u
xp4_0 nb0 b0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4_0 nb0 ck2 z0 vss sg13_lv_nmos w=1u l=0.13u  $ series pair, matches the PMOS
xn5_0 z0 b0 vss vss sg13_lv_nmos w=1u l=0.13u
xp6_0 ph0 nb0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ drives the next flop and a buf_1
xn6_0 ph0 nb0 vss vss sg13_lv_nmos w=0.75u l=0.13u

* flop 1 (flops 1 to 7 are sized as flop 0)
xp1_1 x1 ph0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2_1 a1 ck2 x1 vdd sg13_lv_pmos w=2u l=0.13u
xn1_1 a1 ph0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3_1 b1 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_1 b1 a1 y1 vss sg13_lv_nmos w=1u l=0.13u
xn3_1 y1 ck2 vss vss sg13_lv_nmos w=1u l=0.13u
xp4_1 nb1 b1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4_1 nb1 ck2 z1 vss sg13_lv_nmos w=1u l=0.13u
xn5_1 z1 b1 vss vss sg13_lv_nmos w=1u l=0.13u
xp6_1 ph1 nb1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn6_1 ph1 nb1 vss vss sg13_lv_nmos w=0.75u l=0.13u

* flop 2
xp1_2 x2 ph1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2_2 a2 ck2 x2 vdd sg13_lv_pmos w=2u l=0.13u
xn1_2 a2 ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3_2 b2 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_2 b2 a2 y2 vss sg13_lv_nmos w=1u l=0.13u
xn3_2 y2 ck2 vss vss sg13_lv_nmos w=1u l=0.13u
xp4_2 nb2 b2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4_2 nb2 ck2 z2 vss sg13_lv_nmos w=1u l=0.13u
xn5_2 z2 b2 vss vss sg13_lv_nmos w=1u l=0.13u
xp6_2 ph2 nb2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn6_2 ph2 nb2 vss vss sg13_lv_nmos w=0.75u l=0.13u

* flop 3
xp1_3 x3 ph2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2_3 a3 ck2 x3 vdd sg13_lv_pmos w=2u l=0.13u
xn1_3 a3 ph2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3_3 b3 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_3 b3 a3 y3 vss sg13_lv_nmos w=1u l=0.13u
xn3_3 y3 ck2 vss vss sg13_lv_nmos w=1u l=0.13u
xp4_3 nb3 b3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4_3 nb3 ck2 z3 vss sg13_lv_nmos w=1u l=0.13u
xn5_3 z3 b3 vss vss sg13_lv_nmos w=1u l=0.13u
xp6_3 ph3 nb3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn6_3 ph3 nb3 vss vss sg13_lv_nmos w=0.75u l=0.13u

* flop 4
xp1_4 x4 ph3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2_4 a4 ck2 x4 vdd sg13_lv_pmos w=2u l=0.13u
xn1_4 a4 ph3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3_4 b4 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_4 b4 a4 y4 vss sg13_lv_nmos w=1u l=0.13u
xn3_4 y4 ck2 vss vss sg13_lv_nmos w=1u l=0.13u
xp4_4 nb4 b4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4_4 nb4 ck2 z4 vss sg13_lv_nmos w=1u l=0.13u
xn5_4 z4 b4 vss vss sg13_lv_nmos w=1u l=0.13u
xp6_4 ph4 nb4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn6_4 ph4 nb4 vss vss sg13_lv_nmos w=0.75u l=0.13u

* flop 5
xp1_5 x5 d5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2_5 a5 ck2 x5 vdd sg13_lv_pmos w=2u l=0.13u
xn1_5 a5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3_5 b5 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_5 b5 a5 y5 vss sg13_lv_nmos w=1u l=0.13u
xn3_5 y5 ck2 vss vss sg13_lv_nmos w=1u l=0.13u
xp4_5 nb5 b5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4_5 nb5 ck2 z5 vss sg13_lv_nmos w=1u l=0.13u
xn5_5 z5 b5 vss vss sg13_lv_nmos w=1u l=0.13u
xp6_5 ph5 nb5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn6_5 ph5 nb5 vss vss sg13_lv_nmos w=0.75u l=0.13u

* flop 6
xp1_6 x6 ph5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2_6 a6 ck2 x6 vdd sg13_lv_pmos w=2u l=0.13u
xn1_6 a6 ph5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3_6 b6 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_6 b6 a6 y6 vss sg13_lv_nmos w=1u l=0.13u
xn3_6 y6 ck2 vss vss sg13_lv_nmos w=1u l=0.13u
xp4_6 nb6 b6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4_6 nb6 ck2 z6 vss sg13_lv_nmos w=1u l=0.13u
xn5_6 z6 b6 vss vss sg13_lv_nmos w=1u l=0.13u
xp6_6 ph6 nb6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn6_6 ph6 nb6 vss vss sg13_lv_nmos w=0.75u l=0.13u

* flop 7
xp1_7 x7 ph6 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2_7 a7 ck2 x7 vdd sg13_lv_pmos w=2u l=0.13u
xn1_7 a7 ph6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3_7 b7 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_7 b7 a7 y7 vss sg13_lv_nmos w=1u l=0.13u
xn3_7 y7 ck2 vss vss sg13_lv_nmos w=1u l=0.13u
xp4_7 nb7 b7 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4_7 nb7 ck2 z7 vss sg13_lv_nmos w=1u l=0.13u
xn5_7 z7 b7 vss vss sg13_lv_nmos w=1u l=0.13u
xp6_7 ph7 nb7 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn6_7 ph7 nb7 vss vss sg13_lv_nmos w=0.75u l=0.13u
.ends
