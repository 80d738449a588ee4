div2_cml block bench, tank drive at 3.6, 4.0 and 4.4 GHz, output to div16_tspc
* The tank is a differential sine of 0.5 V peak a side around vdd through 50 ohm.
* Input capacitance is the quadrature part of the i_p current at the fundamental.

vdd vdd 0 {vdd}
vld vld 0 {vdd}
vp sp 0 sin({vdd} 0.5 4e9 0 0 0)
vn sn 0 sin({vdd} 0.5 4e9 0 0 180)
rsp sp i_p 50
rsn sn i_n 50
iib vld ib 20u

xdut i_p i_n ck2 ib vdd 0 div2_cml

* next stage
vrs rsts 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xrb rst rsts vld 0 sg13g2_buf_1
xnext ck2 rst ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vld 0 div16_tspc

.tran 2p 12n
.control
run
let half = v(vdd)[0] / 2
let vd = v(vdd)[0]
set vd = $&vd
set half = $&half

* 4 GHz
let per = -1
let ipow = 1
meas tran per trig v(ck2) val=$&half rise=10 targ v(ck2) val=$&half rise=14
meas tran tck when v(ck2)=$&half rise=10
meas tran ipow avg i(vdd) from=8n to=12n
let tfr = tck - 250p
meas tran tin when v(i_p)=v(i_n) rise=1 from=$&tfr
let w = 2 * pi * 4e9
let ai = (v(sp) - v(i_p)) / 50 * cos(w * time)
let av = (v(i_p) - v(vdd)) * sin(w * time)
let qi = 0
let qv = 0
meas tran qi integ ai from=8n to=12n
meas tran qv integ av from=8n to=12n
let fout_ghz = 4 / per / 1e9
let delay_ps = (tck - tin) * 1e12
let power_mw = -ipow * v(vdd)[0] * 1e3
let cin_ff = qi / qv / w * 1e15
if per > 0
  print fout_ghz
  print delay_ps
end
if ipow < 0
  print power_mw
end
if qv > 0
  print cin_ff
end

* band edges
alter @vp[sin] = [ $vd 0.5 3.6e9 0 0 0 ]
alter @vn[sin] = [ $vd 0.5 3.6e9 0 0 180 ]
tran 2p 12n
let per = -1
meas tran per trig v(ck2) val=$half rise=10 targ v(ck2) val=$half rise=14
let fout_low_ghz = 4 / per / 1e9
if per > 0
  print fout_low_ghz
end

alter @vp[sin] = [ $vd 0.5 4.4e9 0 0 0 ]
alter @vn[sin] = [ $vd 0.5 4.4e9 0 0 180 ]
tran 2p 12n
let per = -1
meas tran per trig v(ck2) val=$half rise=10 targ v(ck2) val=$half rise=14
let fout_high_ghz = 4 / per / 1e9
if per > 0
  print fout_high_ghz
end
.endc
.end
