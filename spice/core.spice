* core: NMOS cross-coupled pair and parallel coupling pair, fed from a PMOS tail at the centre tap
.subckt core t_p t_n ct c_p c_n vbp vdd vss

* cross-coupled pair, wide for start-up at ss at the lowest trimmed current
xsw_p t_p t_n vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xsw_n t_n t_p vss vss sg13_lv_nmos w=64u l=0.13u ng=16

* coupling pair, m = 0.375
xcp_p t_p g_p vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xcp_n t_n g_n vss vss sg13_lv_nmos w=24u l=0.13u ng=6

* About 580 ohm against the coupling gate capacitance lags the coupling by some 23 degrees in the
* running DCO, so the mode with Q lagging I has the higher loop gain. With only atan(m), about 21
* degrees, the Q-leading mode still held for 40 ns at ff after a kick toward it. A longer lag weakens
* the coupling, and at l=3u and l=5u the worst iq sample at tt got worse. Note that the thermal noise
* of these two resistors is about half of the phase-noise estimate at 1 MHz at tt.
xrc_p c_p g_p vss rppd w=1u l=2u
xrc_n c_n g_n vss rppd w=1u l=2u

* tail, 40 units of the vbp diode in tail_dac, with its capacitor at the centre tap
* Eight instances of five units, because the kit draws length once an instance for all its copies.
* As one instance of 40 its 0.40 % length draw moved Q by -0.28 and -0.58 degree on the worst two ss
* samples of the iq bench before the split (schematic, extracted coarse banks).
xtail0 ct vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=5
xtail1 ct vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=5
xtail2 ct vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=5
xtail3 ct vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=5
xtail4 ct vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=5
xtail5 ct vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=5
xtail6 ct vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=5
xtail7 ct vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=5
xctail ct vss cap_cmim w=26u l=26u
.ends
