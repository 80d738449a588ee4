* core: NMOS cross-coupled pair with a parallel quadrature coupling pair
.subckt core t_p t_n c_p c_n vbt vss

* cross-coupled pair, wide for start-up at ss on a 2 mA tail
xsw_p t_p t_n tail vss sg13_lv_nmos w=64u l=0.13u ng=16
xsw_n t_n t_p tail vss sg13_lv_nmos w=64u l=0.13u ng=16

* coupling pair, m = 0.375
xcp_p t_p g_p tail vss sg13_lv_nmos w=24u l=0.13u ng=6
xcp_n t_n g_n tail vss sg13_lv_nmos w=24u l=0.13u ng=6

* About 600 ohm against the coupling gate capacitance lags the coupling by some 35 degrees, so the
* mode with Q lagging I has the higher loop gain. With only atan(m), about 21 degrees, the Q-leading
* mode still held for 40 ns at ff after a kick toward it.
xrc_p c_p g_p vss rppd w=1u l=2u
xrc_n c_n g_n vss rppd w=1u l=2u

* tail, 40 units of the vbt mirror device
xtail tail vbt vss vss sg13_lv_nmos w=10u l=0.5u m=40
xctail tail vss cap_cmim w=26u l=26u
.ends
