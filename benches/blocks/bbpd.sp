bbpd block bench, aperture offset at REF rate and at 4 GHz
* A vernier source walks div past ref by 1 ps a cycle (0.5 ps at 4 GHz). The offset at which e
* first falls is the aperture offset (div rise minus ref rise at the pins). Instance 1 has REF-like
* drive through kit buffers at 1 GHz, instance 2 samples a 4 GHz clock as the qlag detector does.

vdd vdd 0 {vdd}

* REF-rate instance
vr1 rs1 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
vd1 ds1 0 pulse(0 {vdd} 100p 40p 40p 460p 1.001n)
xbr1 ref1 rs1 vdd 0 sg13g2_buf_1
xbd1 div1 ds1 vdd 0 sg13g2_buf_1
xdut1 ref1 div1 e1 vdd 0 bbpd
xl1 o1 e1 vdd 0 sg13g2_buf_1

* 4 GHz instance
vr2 rs2 0 pulse(0 {vdd} 100p 35p 35p 90p 250p)
vd2 ds2 0 pulse(0 {vdd} 80p 35p 35p 90p 250.5p)
rr2 rs2 ref2 100
rd2 ds2 div2 100
xdut2 ref2 div2 e2 vdd 0 bbpd
xl2 o2 e2 vdd 0 sg13g2_buf_1

.tran 5p 100n
.control
run
let half = v(vdd)[0] / 2

* pin skew of div against ref, added to the source offset
meas tran rp1 when v(ref1)=$&half rise=3
meas tran dp1 when v(div1)=$&half rise=3
meas tran rp2 when v(ref2)=$&half rise=3
meas tran dp2 when v(div2)=$&half rise=3
let sk1 = dp1 - rp1 - 2 * 1p
let sk2 = dp2 - rp2 - (-20p + 2 * 0.5p)

* first fall of e after the start-up cycles
let tf1 = -1
let tf2 = -1
meas tran tf1 when v(e1)=$&half fall=1 from=4n
meas tran tf2 when v(e2)=$&half fall=1 from=2n
let k1 = floor((tf1 - 100p - 500p) / 1n)
let k2 = floor((tf2 - 100p - 125p) / 250p)
let aperture_ref_ps = ((k1 - 0.5) * 1p + sk1) * 1e12
let aperture_4g_ps = (-20p + (k2 - 0.5) * 0.5p + sk2) * 1e12

* At 4 GHz e stays low until div falls near the ref edge. Ideally that takes half a period (125 ps).
let tg2 = -1
meas tran tg2 when v(e2)=$&half rise=1 from=$&tf2
let window_4g_ps = (floor((tg2 - 100p - 125p) / 250p) - k2) * 0.5

if tf1 > 0
  print aperture_ref_ps
end
if tf2 > 0
  print aperture_4g_ps
end
if tg2 > 0
  print window_4g_ps
end
.endc
.end
