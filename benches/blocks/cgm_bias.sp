* cgm_bias block bench: start-up from en, output currents into consumer diodes, supply current
xbias vdd 0 en ib_dac ib_div ib_dq ib_b0 ib_b1 ib_b2 ib_b3 ib_c0 ib_c1 vref cgm_bias

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}

* en from a kit buffer, rising at 100 ns
ven enin 0 pwl(0 0 100n 0 100.2n {vdd})
xenbuf en enin vdd_load 0 sg13g2_buf_1

* consumers, each output sensed by a zero-volt source
* tail_dac and amp_cmp are the real cells; div2_cml and the clkbufs are diode stand-ins.
vs_dac ib_dac d_dac 0
xdac vdd_load 0 en d_dac t3 t2 t1 t0 vbp tail_dac
xtbuf3 t3 0 vdd_load 0 sg13g2_buf_1
xtbuf2 t2 vdd_load vdd_load 0 sg13g2_buf_1
xtbuf1 t1 0 vdd_load 0 sg13g2_buf_1
xtbuf0 t0 0 vdd_load 0 sg13g2_buf_1
vtail tdrain 0 0.5
xtails tdrain vbp vdd_load vdd_load sg13_lv_pmos w=20u l=0.5u m=80

vs_c0 ib_c0 d_c0 0
xcmp0 vref vref ahi0 d_c0 vdd_load 0 amp_cmp
vs_c1 ib_c1 d_c1 0
xcmp1 vref vref ahi1 d_c1 vdd_load 0 amp_cmp

vs_div ib_div d_div 0
xd_div d_div d_div 0 0 sg13_lv_nmos w=4u l=2u
vs_dq ib_dq d_dq 0
xd_dq d_dq d_dq 0 0 sg13_lv_nmos w=4u l=2u
vs_b0 ib_b0 d_b0 0
xd_b0 d_b0 d_b0 0 0 sg13_lv_nmos w=4u l=2u
vs_b1 ib_b1 d_b1 0
xd_b1 d_b1 d_b1 0 0 sg13_lv_nmos w=4u l=2u
vs_b2 ib_b2 d_b2 0
xd_b2 d_b2 d_b2 0 0 sg13_lv_nmos w=4u l=2u
vs_b3 ib_b3 d_b3 0
xd_b3 d_b3 d_b3 0 0 sg13_lv_nmos w=4u l=2u

.option method=gear

.control
tran 1n 1.6u

* off state, then settled values 1.4 us after en
let idac = i(vs_dac)*1e6
let idd = -i(vdd)*1e6
let pdd = -i(vdd)*v(vdd)*1e3
meas tran ioff_ua find idd at=90n
meas tran iout_ua find idac at=1.5u
meas tran i_div find i(vs_div) at=1.5u
meas tran i_dq find i(vs_dq) at=1.5u
meas tran i_b0 find i(vs_b0) at=1.5u
meas tran i_c0 find i(vs_c0) at=1.5u
meas tran itotal_ua find idd at=1.5u
meas tran vref_v find v(vref) at=1.5u
meas tran vdiode_v find v(d_dac) at=1.5u
meas tran power_mw find pdd at=1.5u

* settling to 1 %
let ierr = abs(idac/iout_ua - 1)
let verr = abs(v(vref)/vref_v - 1)
meas tran t_i when ierr=0.01 cross=last to=1.5u
meas tran t_v when verr=0.01 cross=last to=1.5u
let settle_us = (max(t_i, t_v) - 100n)*1e6
let iout_div_ua = i_div*1e6
let iout_b0_ua = i_b0*1e6
let iout_c0_ua = i_c0*1e6
let icore_ua = itotal_ua - (i_div + 4*i_b0 + 2*i_c0)*1e6 - iout_ua
echo "iout_div_ua = $&iout_div_ua"
echo "iout_b0_ua = $&iout_b0_ua"
echo "iout_c0_ua = $&iout_c0_ua"
echo "settle_us = $&settle_us"
echo "icore_ua = $&icore_ua"
.endc
.end
