* core: NMOS cross-coupled pair and parallel coupling pair, fed from a PMOS tail at the centre tap
.subckt core t_p t_n ct c_p c_n vbp vdd vss

* cross-coupled pair, wide for start-up at ss at the lowest trimmed current
xsw_p t_p t_n vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xsw_n t_n t_p vss vss sg13_lv_nmos w=64u l=0.13u ng=16

* coupling pair, m = 0.375
xcp_p t_p g_p vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xcp_n t_n g_n vss vss sg13_lv_nmos w=24u l=0.13u ng=6

* About 1.4 kohm against the coupling gate capacitance lags the coupling by some 45 degrees in the
* running DCO, so the mode with Q lagging I has the higher loop gain. We made the lag this long
* because a threshold mismatch in this pair moves the I/Q phase by about (dm/2m)*cot(lag), which is
* less than half of what l=2u (23 degrees) gave. We stopped there because beyond about 50 degrees
* the gate swing falls fast and the Q-lagging mode loses more loop gain than the Q-leading one.
xrc_p c_p g_p vss rppd w=1u l=1.5u
xrc_n c_n g_n vss rppd w=1u l=1.5u

* tail, 40 units of the vbp diode in tail_dac, with its capacitor at the centre tap
xtail ct vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=40
xctail ct vss cap_cmim w=26u l=26u
.ends
