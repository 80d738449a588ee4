* amp_cmp block bench: trip amplitude and decision time behind cgm_bias and peak_det
xcmp vpk vref ahi ib vdd_cmp 0 amp_cmp

vdd vdd 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}

* reference, enabled from a kit buffer, spare outputs into consumer diodes
ven enin 0 pwl(0 0 20n 0 20.2n {vdd})
xenbuf en enin vdd 0 sg13g2_buf_1
xbias vdd 0 en s_dac s_div s_dq s_b0 s_b1 s_b2 s_b3 ib s_c1 vref cgm_bias
xs_dac s_dac s_dac 0 0 sg13_lv_nmos w=2u l=1u
xs_div s_div s_div 0 0 sg13_lv_nmos w=2u l=1u
xs_dq s_dq s_dq 0 0 sg13_lv_nmos w=2u l=1u
xs_b0 s_b0 s_b0 0 0 sg13_lv_nmos w=2u l=1u
xs_b1 s_b1 s_b1 0 0 sg13_lv_nmos w=2u l=1u
xs_b2 s_b2 s_b2 0 0 sg13_lv_nmos w=2u l=1u
xs_b3 s_b3 s_b3 0 0 sg13_lv_nmos w=2u l=1u
xs_c1 s_c1 s_c1 0 0 sg13_lv_nmos w=2u l=1u
xvref2 0 vref 0 0 sg13_lv_nmos w=4u l=0.5u

* tank at 4 GHz around 0.5 V (the centre-tap level) through 50 ohm
* amplitude ramps 0.2 to 0.45 and back at 0.3125 V/us, then steps 0.3 to 0.36 to 0.3
vamp amp 0 pwl(0 0.2 0.3u 0.2 1.1u 0.45 1.3u 0.45 2.1u 0.2 2.1001u 0.3 2.4u 0.3 2.4001u 0.36 2.7u 0.36 2.7001u 0.3 3u 0.3)
bp sp 0 v=0.5 + v(amp)*sin(2*pi*4e9*time)
bn sn 0 v=0.5 - v(amp)*sin(2*pi*4e9*time)
rsp sp p 50
rsn sn n 50
xpd p n vpk vdd 0 peak_det

* logic input as the load
xload ahi_buf ahi vdd 0 sg13g2_buf_1

.option method=trap

.control
save v(amp) v(ahi) v(vpk) v(vref) i(vdd_cmp) v(vdd) v(vdd_cmp)
tran 5p 3u 0 5p
let ahin = v(ahi)/v(vdd)
meas tran trip_up_v find v(amp) when ahin=0.5 rise=1 from=0.3u to=1.3u
meas tran trip_down_v find v(amp) when ahin=0.5 fall=1 from=1.3u to=2.1u
meas tran t_rise when ahin=0.5 rise=1 from=2.4u
meas tran t_fall when ahin=0.5 fall=1 from=2.7u
meas tran vref_v find v(vref) at=1.2u
meas tran vpk_hi find v(vpk) at=2.69u
meas tran vpk_lo find v(vpk) at=2.99u
let pcmp = -i(vdd_cmp)*v(vdd_cmp)*1e3
meas tran power_mw avg pcmp from=2.1u to=3u
let trip_amp_v = (trip_up_v + trip_down_v)/2
let decide_up_ns = (t_rise - 2.4001u)*1e9
let decide_down_ns = (t_fall - 2.7001u)*1e9
let decide_ns = max(decide_up_ns, decide_down_ns)
echo "trip_amp_v = $&trip_amp_v"
echo "decide_up_ns = $&decide_up_ns"
echo "decide_down_ns = $&decide_down_ns"
echo "decide_ns = $&decide_ns"
.endc
.end
