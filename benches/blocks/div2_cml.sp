div2_cml block bench, tank swing after trim, bias from cgm_bias, output into div16_tspc
* The tank is a Thevenin source, 0.5 V common mode and 100 ohm a side (about half the tank's
* parallel resistance at ss), sized for 0.30 V peak a side at the pins. Both load resistors are
* equal, so the latch state starts from .ic below and a noiseless run can leave the balanced state.

vdd vdd 0 {vdd}
vld vld 0 {vdd}
vp sp 0 sin(0.5 0.31 4e9 0 0 0)
vn sn 0 sin(0.5 0.31 4e9 0 0 180)
rsp sp i_p 100
rsn sn i_n 100

xdut i_p i_n ck2 ib vdd 0 div2_cml

* bias, enabled through a kit buffer
ven ens 0 {vdd}
xbe en ens vld 0 sg13g2_buf_1
xbias vld 0 en ib_dac ib ib_dq ib_b0 ib_b1 ib_b2 ib_b3 ib_c0 ib_c1 vref cgm_bias

* next stage and its route
vrs rsts 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
xrb rst rsts vld 0 sg13g2_buf_1
xnext ck2 rst ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vld 0 div16_tspc
xw_ck2 ck2 0 cparasitic c=10f

.ic v(xdut.ma)={vdd - 0.17} v(xdut.mb)={vdd - 0.2}

.tran 2p 20n
.control
run
let half = v(vdd)[0] / 2
let vd = v(vdd)[0]
set vd = $&vd
set half = $&half

* 4 GHz at the lower swing
* The delay runs from the last input crossing before the output edge, so it is known modulo one
* input period. Ratios are read over 16 output periods, a whole Johnson cycle of the load.
meas tran per trig v(ck2) val=$half rise=16 targ v(ck2) val=$half rise=32
meas tran per16 trig v(ph0) val=$half rise=2 targ v(ph0) val=$half rise=3
meas tran ipow avg i(vdd) from=12n to=20n
meas tran vhi max v(i_p) from=12n to=20n
meas tran vlo min v(i_p) from=12n to=20n
meas tran tck when v(ck2)=$half rise=24
let tfr = tck - 250p
meas tran tin when v(i_p)=v(i_n) rise=1 from=$&tfr
let ratio = per / 16 * 4e9
let ratio16 = per16 * 4e9
let delay_ps = (tck - tin) * 1e12
let power_mw = -ipow * v(vdd)[0] * 1e3
let swing_v = (vhi - vlo) / 2
let mid_v = (vhi + vlo) / 2
print ratio
print ratio16
print delay_ps
print power_mw
print swing_v
print mid_v

* band edges
alter @vp[sin] = [ 0.5 0.31 3.6e9 0 0 0 ]
alter @vn[sin] = [ 0.5 0.31 3.6e9 0 0 180 ]
tran 2p 20n
meas tran per_low trig v(ck2) val=$half rise=16 targ v(ck2) val=$half rise=32
let ratio_low = per_low / 16 * 3.6e9
print ratio_low

alter @vp[sin] = [ 0.5 0.31 4.4e9 0 0 0 ]
alter @vn[sin] = [ 0.5 0.31 4.4e9 0 0 180 ]
tran 2p 20n
meas tran per_high trig v(ck2) val=$half rise=16 targ v(ck2) val=$half rise=32
let ratio_high = per_high / 16 * 4.4e9
print ratio_high

* upper end of the trim target
alter @vp[sin] = [ 0.5 0.36 4e9 0 0 0 ]
alter @vn[sin] = [ 0.5 0.36 4e9 0 0 180 ]
tran 2p 20n
meas tran per_big trig v(ck2) val=$half rise=16 targ v(ck2) val=$half rise=32
let ratio_big = per_big / 16 * 4e9
print ratio_big
.endc
.end
