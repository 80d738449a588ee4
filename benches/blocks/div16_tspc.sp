div16_tspc block bench, divide ratio, clock-to-DIV delay, power and top clock rate
* Each ph drives a kit buf_1, and ph0 also drives a bbpd. rst is held for the first 5 ns.
* The clock comes through 50 ohm and a kit buf_16, which stands in for the divide-by-2's driver.

vdd vdd 0 {vdd}
vld vld 0 {vdd}
vck cks 0 pulse(0 {vdd} 0 40p 40p 210p 500p)
rck cks ckin 50
xck ck2 ckin vld 0 sg13g2_buf_16
xw_ck2 ck2 0 cparasitic c=10f
vrs rsts 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xrb rst rsts vld 0 sg13g2_buf_1

xdut ck2 rst ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd 0 div16_tspc

* reset state of the flops with the clock low
* The nb nodes float while ck2 is low and cold ss leakage is too small to set them, so the
* operating point fails without these. The values are the state that rst forces anyway.
.ic v(xdut.nb0)={vdd} v(xdut.nb1)={vdd} v(xdut.nb2)={vdd} v(xdut.nb3)={vdd}
.ic v(xdut.nb4)={vdd} v(xdut.nb5)={vdd} v(xdut.nb6)={vdd} v(xdut.nb7)={vdd}

* loads
xl0 o0 ph0 vld 0 sg13g2_buf_1
xl1 o1 ph1 vld 0 sg13g2_buf_1
xl2 o2 ph2 vld 0 sg13g2_buf_1
xl3 o3 ph3 vld 0 sg13g2_buf_1
xl4 o4 ph4 vld 0 sg13g2_buf_1
xl5 o5 ph5 vld 0 sg13g2_buf_1
xl6 o6 ph6 vld 0 sg13g2_buf_1
xl7 o7 ph7 vld 0 sg13g2_buf_1
vref refs 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
xbr ref refs vld 0 sg13g2_buf_1
xpd ref ph0 e vld 0 bbpd

.tran 5p 24n
.control
* nominal 2 GHz clock
run
let half = v(vdd)[0] / 2
let per = -1
let ckq = -1
let ipow = -1
meas tran per trig v(ph0) val=$&half rise=2 targ v(ph0) val=$&half rise=3
meas tran tph when v(ph0)=$&half rise=2
let tfr = tph - 480p
meas tran tck when v(ck2)=$&half rise=1 from=$&tfr
let ckq = tph - tck
meas tran ipow avg i(vdd) from=14n to=22n
let div_ratio = per * 2e9
let delay_ps = ckq * 1e12
let power_mw = -ipow * v(vdd)[0] * 1e3
if per > 0
  print div_ratio
end
if ckq > 0
  print delay_ps
end
if ipow < 0
  print power_mw
end

* top clock rate, the highest in the list with every lower rate dividing by 16
* Supply and threshold go into variables because vectors stay behind in the first plot.
let vd = v(vdd)[0]
set vd = $&vd
set half = $&half
set okall = 1
set fmax = 2
foreach f 3 3.3 3.6 4 4.5
  let pp = 1n / $f
  let pw = pp / 2 - 40p
  alter @vck[pulse] = [ 0 $vd 0 40p 40p $&pw $&pp ]
  tran 5p 14n
  let per = -1
  meas tran per trig v(ph7) val=$half rise=1 targ v(ph7) val=$half rise=2
  let ratio = per * $f * 1e9
  if $okall = 1
    if abs(ratio - 16) < 0.1
      set fmax = $f
    else
      set okall = 0
    end
  end
end
echo "fmax_ghz = $fmax"
.endc
.end
