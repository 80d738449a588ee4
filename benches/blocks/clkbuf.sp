clkbuf block bench, tank drive at 4 GHz, four samplers and 600 um of route
* The tank is a differential sine of 0.5 V peak a side around vdd through 50 ohm.
* The samplers and the route run from their own supply so the buffer power stands alone.
* Input capacitance is the quadrature part of each input current at the fundamental. The chain
* hangs on the in_p half and the in_n half carries its dummy.

vdd vdd 0 {vdd}
vld vld 0 {vdd}
vp sp 0 sin({vdd} 0.5 4e9 0 0 0)
vn sn 0 sin({vdd} 0.5 4e9 0 0 180)
rsp sp in_p 50
rsn sn in_n 50
iib vld ib 20u

xdut in_p in_n out ib vdd 0 clkbuf

* loads
xroute out 0 cparasitic c=75f
xs1 out vld 0 sampler
xs2 out vld 0 sampler
xs3 out vld 0 sampler
xs4 out vld 0 sampler

.tran 1p 8n
.control
run
let half = v(vdd)[0] / 2
let vd = v(vdd)[0]
set vd = $&vd
set half = $&half

let tout = -1
let ipow = 1
let iload = 1
let hi = -1
meas tran tout when v(out)=$&half rise=20
let tfr = tout - 250p
meas tran tin when v(in_p)=v(in_n) rise=1 from=$&tfr
meas tran tfall when v(out)=$&half fall=1 from=$&tout
let hi = tfall - tout
let v10 = 0.2 * half
let v90 = 1.8 * half
let tfr = tout - 100p
meas tran t10 when v(out)=$&v10 rise=1 from=$&tfr
meas tran t90 when v(out)=$&v90 rise=1 from=$&tfr
meas tran ipow avg i(vdd) from=4n to=8n
meas tran iload avg i(vld) from=4n to=8n
let w = 2 * pi * 4e9
let ai = (v(sp) - v(in_p)) / 50 * cos(w * time)
let av = (v(in_p) - v(vdd)) * sin(w * time)
let bi = (v(sn) - v(in_n)) / 50 * cos(w * time)
let bv = (v(in_n) - v(vdd)) * sin(w * time)
let qi = 0
let qv = 0
let ri = 0
let rv = 0
meas tran qi integ ai from=4n to=8n
meas tran qv integ av from=4n to=8n
meas tran ri integ bi from=4n to=8n
meas tran rv integ bv from=4n to=8n
let delay_ps = (tout - tin) * 1e12
let duty_pct = hi / 250p * 100
let rise_ps = (t90 - t10) * 1e12
let power_mw = -ipow * v(vdd)[0] * 1e3
let load_power_mw = -(iload + 20u) * v(vdd)[0] * 1e3
let cin_p_ff = qi / qv / w * 1e15
let cin_n_ff = ri / rv / w * 1e15
if tout > 0
  print delay_ps
  print rise_ps
end
if hi > 0
  print duty_pct
end
if ipow < 0
  print power_mw
  print load_power_mw
end
if qv > 0
  print cin_p_ff
end
if rv < 0
  print cin_n_ff
end

* band edges
alter @vp[sin] = [ $vd 0.5 3.6e9 0 0 0 ]
alter @vn[sin] = [ $vd 0.5 3.6e9 0 0 180 ]
tran 1p 8n
let hi = -1
meas tran tout when v(out)=$half rise=20
meas tran tfall when v(out)=$half fall=1 from=$&tout
let hi = tfall - tout
let duty_low_pct = hi * 3.6e9 * 100
if hi > 0
  print duty_low_pct
end

alter @vp[sin] = [ $vd 0.5 4.4e9 0 0 0 ]
alter @vn[sin] = [ $vd 0.5 4.4e9 0 0 180 ]
tran 1p 8n
let hi = -1
meas tran tout when v(out)=$half rise=20
meas tran tfall when v(out)=$half fall=1 from=$&tout
let hi = tfall - tout
let duty_high_pct = hi * 4.4e9 * 100
if hi > 0
  print duty_high_pct
end
.endc
.end
