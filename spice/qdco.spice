* qdco: quadrature LC DCO, two tanks with their cores and banks
.subckt qdco i_p i_n q_p q_n c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbp vdd vss

* tanks
xcoil_i i_p i_n ct_i coil
xcoil_q q_p q_n ct_q coil
xcbank i_p i_n q_p q_n c4 c3 c2 c1 c0 vdd vss cbank
xfbank_i i_p i_n f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss fbank
xfbank_q q_p q_n f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss fbank

* cores: I takes Q straight and Q takes I crossed, which with the coupling lag makes Q lag I
xcore_i i_p i_n ct_i q_p q_n vbp vdd vss core
xcore_q q_p q_n ct_q i_n i_p vbp vdd vss core

* estimated wire loads: tank routes, the coupling crossover, vbp and the code lines
xwi_p i_p vss cparasitic c=35f
xwi_n i_n vss cparasitic c=35f
xwq_p q_p vss cparasitic c=35f
xwq_n q_n vss cparasitic c=35f
xwvbp vbp vss cparasitic c=20f
xwc4 c4 vss cparasitic c=5f
xwc3 c3 vss cparasitic c=5f
xwc2 c2 vss cparasitic c=5f
xwc1 c1 vss cparasitic c=5f
xwc0 c0 vss cparasitic c=5f
xwf8 f8 vss cparasitic c=5f
xwf7 f7 vss cparasitic c=5f
xwf6 f6 vss cparasitic c=5f
xwf5 f5 vss cparasitic c=5f
xwf4 f4 vss cparasitic c=5f
xwf3 f3 vss cparasitic c=5f
xwf2 f2 vss cparasitic c=5f
xwf1 f1 vss cparasitic c=5f
xwf0 f0 vss cparasitic c=5f
.ends
