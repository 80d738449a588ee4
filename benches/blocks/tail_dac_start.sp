* tail_dac start, trim steps and restart against the sequencer's timing
xdac vdd_dac 0 en ib t3 t2 t1 t0 vbp tail_dac

vdd vdd 0 {vdd}
vdd_dac vdd_dac 0 {vdd}

* bias on at 10 ns, off for the restart's 128 ns at 4 us
ven enin 0 dc {vdd} pwl(0 0 10n 0 10.2n {vdd} 4000n {vdd} 4000.2n 0 4128n 0 4128.2n {vdd})
xenbuf en enin vdd 0 sg13g2_buf_1
xbias vdd 0 en ibs spare spare spare spare spare spare spare spare vref cgm_bias
xspare spare spare 0 0 sg13_lv_nmos w=4u l=2u m=8
vib ibs ib 0

* Trim trials as the sequencer runs them after its 1 us bias wait, 320 ns each: codes 8, 4, 6, 5, then 4.
vt0 tin0 0 dc 0 pwl(0 0 1650n 0 1650.1n {vdd} 1970n {vdd} 1970.1n 0)
xtbuf0 t0 tin0 vdd 0 sg13g2_buf_1
vt1 tin1 0 dc 0 pwl(0 0 1330n 0 1330.1n {vdd} 1650n {vdd} 1650.1n 0)
xtbuf1 t1 tin1 vdd 0 sg13g2_buf_1
vt2 tin2 0 dc 0 pwl(0 0 1010n 0 1010.1n {vdd})
xtbuf2 t2 tin2 vdd 0 sg13g2_buf_1
vt3 tin3 0 dc 0 pwl(0 {vdd} 1010n {vdd} 1010.1n 0)
xtbuf3 t3 tin3 vdd 0 sg13g2_buf_1

* both core tails on vbp, drains held at the centre-tap level
vtail tdrain 0 0.5
xtails tdrain vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=80

.option method=gear

.control
tran 1n 4600n
let itail = i(vtail)/80*1e6
meas tran read8 find itail at=1005n
meas tran read4 find itail at=1325n
meas tran read6 find itail at=1645n
meas tran read5 find itail at=1965n
meas tran trimmed find itail at=2290n
meas tran held find itail at=3995n
meas tran off find itail at=4127n
meas tran back find itail at=4448n
let vdd_v = v(vdd)[0]
set vdd_level = "$&vdd_v"
set read8_ua = "$&read8"
set read4_ua = "$&read4"
set read6_ua = "$&read6"
set read5_ua = "$&read5"
set trimmed_ua = "$&trimmed"
set held_ua = "$&held"
set off_ua = "$&off"
set back_ua = "$&back"

* static currents of codes 8, 4, 6 and 5, the code sources' dc values set in turn
setplot const
let static = vector(4)
let codes = vector(4)
let codes[0] = 8
let codes[1] = 4
let codes[2] = 6
let codes[3] = 5
let k = 0
while k < 4
  let code = codes[k]
  let level = $vdd_level*(code - 2*floor(code/2))
  alter vt0 dc = $&level
  let level = $vdd_level*(floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&level
  let level = $vdd_level*(floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&level
  let level = $vdd_level*floor(code/8)
  alter vt3 dc = $&level
  op
  let value = i(vtail)/80*1e6
  let static[k] = value
  let k = k + 1
end

* each reading against its code's static current, in percent
let read8_pct = ($read8_ua/static[0] - 1)*100
let read4_pct = ($read4_ua/static[1] - 1)*100
let read6_pct = ($read6_ua/static[2] - 1)*100
let read5_pct = ($read5_ua/static[3] - 1)*100
let trimmed_pct = ($trimmed_ua/static[1] - 1)*100
let held_pct = ($held_ua/static[1] - 1)*100
let off_pct = $off_ua/$held_ua*100
let back_pct = ($back_ua/$held_ua - 1)*100
echo "read8_pct = $&read8_pct"
echo "read4_pct = $&read4_pct"
echo "read6_pct = $&read6_pct"
echo "read5_pct = $&read5_pct"
echo "trimmed_pct = $&trimmed_pct"
echo "held_pct = $&held_pct"
echo "off_pct = $&off_pct"
echo "back_pct = $&back_pct"
.endc
.end
