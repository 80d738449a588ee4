bbpd block bench at 125 MHz, the REF edge to e
* The detector samples DIV on each rising REF edge and retimes its decision on the falling edge, and
* the logic takes e on the next rising edge with early constrained to 1 ns after REF falls. DIV's edge
* comes before REF on edges 1 to 3 and 7 to 9 and after it on edges 4 to 6, so e changes
* twice. Each delay is read from the REF edge whose decision changed e.

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* REF edges at 2 ns plus 8 ns steps, the same 50 ps edges as DIV so both buffers delay alike
vref refs 0 pulse(0 {vdd} 1.95n 50p 50p 3.95n 8n)
xbref refb refs vdd 0 sg13g2_buf_2
xw_ref refb 0 cparasitic c=15f

* DIV as ph0 from the divider, 125 MHz, its rising edge 0.5 ns early or late, well clear of the
* detector's own decision point
vdiv divs 0 pwl(0 0
+ 1.475n 0 1.525n {vdd} 5.475n {vdd} 5.525n 0
+ 9.475n 0 9.525n {vdd} 13.475n {vdd} 13.525n 0
+ 17.475n 0 17.525n {vdd} 21.475n {vdd} 21.525n 0
+ 26.475n 0 26.525n {vdd} 30.475n {vdd} 30.525n 0
+ 34.475n 0 34.525n {vdd} 38.475n {vdd} 38.525n 0
+ 42.475n 0 42.525n {vdd} 46.475n {vdd} 46.525n 0
+ 49.475n 0 49.525n {vdd} 53.475n {vdd} 53.525n 0
+ 57.475n 0 57.525n {vdd} 61.475n {vdd} 61.525n 0
+ 65.475n 0 65.525n {vdd} 69.475n {vdd} 69.525n 0)
xbdiv ph0 divs vdd 0 sg13g2_buf_2
xw_div ph0 0 cparasitic c=15f

xdut refb ph0 e vdd 0 bbpd
xin o e vload 0 sg13g2_buf_1
xw_e e 0 cparasitic c=10f

.tran 5p 74n 0 5p
.control
run
let half = v(vdd)[0] / 2

* REF edges 4 and 7 at the detector's ref pin, and e's next crossing after each
meas tran t4 when v(refb)=$&half rise=4
meas tran t7 when v(refb)=$&half rise=7
meas tran te4 when v(e)=$&half cross=1 from=$&t4
meas tran te7 when v(e)=$&half cross=1 from=$&t7

let e_change_ns = (te4 - t4) * 1e9
let e_return_ns = (te7 - t7) * 1e9
let e_delay_ns = max(e_change_ns, e_return_ns)
print e_change_ns
print e_return_ns
print e_delay_ns
.endc
.end
