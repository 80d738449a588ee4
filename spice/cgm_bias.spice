* constant-gm bias reference with start-up, enable and amplitude threshold
.subckt cgm_bias vdd vss en ib_dac ib_div ib_dq ib_b0 ib_b1 ib_b2 ib_b3 ib_c0 ib_c1 vref

* enable
xeninvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
xeninvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum, static

* beta-multiplier core, about 20 uA a branch
xn1 nbias nbias vss vss sg13_lv_nmos w=4u l=1u $ moderate inversion at 20 uA, long for output resistance
xn2 pbias nbias rsrc vss sg13_lv_nmos w=4u l=1u m=4 $ K = 4, so the gm of xn1 is 1/R
xr1 rsrc vss vss rppd w=1u l=19u $ 5 kOhm sets 20 uA at tt, rppd for its small TC
xp1 nbias pbias vdd vdd sg13_lv_pmos w=16u l=1u $ wide to keep VSG near 0.6 V at ss
xp2 pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u $ matches xp1

* start-up
* xsense pulls start low once the core carries current, and xkick pulls pbias down until then.
xsense start nbias vss vss sg13_lv_nmos w=4u l=1u $ copy of xn1, 20 uA against the 2 uA pull-up
xpull start enb vdd vdd sg13_lv_pmos w=0.5u l=10u $ long and weak, about 2 uA
xkick pbias start vss vss sg13_lv_nmos w=1u l=0.5u $ enough to pull pbias into conduction

* disable
xoffp pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u $ switch, no current when on
xoffn nbias enb vss vss sg13_lv_nmos w=1u l=0.13u $ switch
xoffs start enb vss vss sg13_lv_nmos w=1u l=0.13u $ switch

* outputs, one per consumer
xo_dac ib_dac pbias vdd vdd sg13_lv_pmos w=16u l=1u $ 1:1 copies of xp2
xo_div ib_div pbias vdd vdd sg13_lv_pmos w=16u l=1u
xo_dq ib_dq pbias vdd vdd sg13_lv_pmos w=16u l=1u
xo_b0 ib_b0 pbias vdd vdd sg13_lv_pmos w=16u l=1u
xo_b1 ib_b1 pbias vdd vdd sg13_lv_pmos w=16u l=1u
xo_b2 ib_b2 pbias vdd vdd sg13_lv_pmos w=16u l=1u
xo_b3 ib_b3 pbias vdd vdd sg13_lv_pmos w=16u l=1u
xo_c0 ib_c0 pbias vdd vdd sg13_lv_pmos w=16u l=1u
xo_c1 ib_c1 pbias vdd vdd sg13_lv_pmos w=16u l=1u

* amplitude threshold
* Replica of the peak_det follower and bleed, with its gate about 0.14 vdd above the detector bias.
* The ratio is set against vpk where the sequencer reads it, 38 REF cycles into a trial. The detector
* is still charging after the first 16 ns and ends about 20 mV higher, so a ratio set on the early
* reading trims one or two codes low. This one trips near 0.33 V of tank swing at tt, ss and ff. Both
* dividers are rhigh ratios of vdd, so the threshold follows the detector over process and
* temperature but scales with vdd.
xvsw vtop enb vdd vdd sg13_lv_pmos w=4u l=0.13u $ wide so its drop does not move the ratio
xrvt vtop vgate vss rhigh w=0.5u l=28.5u $ vgate = 0.786 vdd, 0.90 V at ss
xrvb vgate vss vss rhigh w=0.5u l=104.5u $ with xrvt, 3 uA
xfol vdd vgate vref vss sg13_lv_nmos w=1u l=0.13u m=8 $ 1/8 of the detector current density keeps vgate below vdd
xrbl vref vss vss rhigh w=0.5u l=80u $ same bleed as peak_det
xcref vref vss cap_cmim w=15u l=15u $ 0.34 pF holds vref against kickback
.ends
