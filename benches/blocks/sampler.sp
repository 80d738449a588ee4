sampler block bench, clock pin load and power at 4 GHz
* The clock comes from a kit-sized inverter so the edge is a real one.

vdd vdd 0 {vdd}
vck cks 0 pulse(0 {vdd} 0 35p 35p 90p 250p)
rck cks ck 100

xdut ck vdd 0 sampler

.tran 1p 4n
.control
run
let ipow = 1
let qck = 0
meas tran ipow avg i(vdd) from=2n to=4n
* charge drawn from the clock source over one rising edge, over the swing
let ick = (v(cks) - v(ck)) / 100
meas tran qck integ ick from=2n to=2.125n
let cck_ff = qck / v(vdd)[0] * 1e15
let power_mw = -ipow * v(vdd)[0] * 1e3
if qck > 0
  print cck_ff
end
if ipow < 0
  print power_mw
end
.endc
.end
