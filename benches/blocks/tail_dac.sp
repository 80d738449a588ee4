* tail_dac block bench: code sweep 0 to 15 into the two core tails
xdac vdd_dac 0 en ib t3 t2 t1 t0 vbp tail_dac

vdd vdd 0 {vdd}
vdd_dac vdd_dac 0 {vdd}

* ib from the reference, enabled from a kit buffer, its spare outputs into one shared stand-in diode
ven enin 0 dc {vdd} pwl(0 0 10n 0 10.2n {vdd})
xenbuf en enin vdd 0 sg13g2_buf_1
xbias vdd 0 en ibs spare spare spare spare spare spare spare spare vref cgm_bias
xspare spare spare 0 0 sg13_lv_nmos w=4u l=2u m=8
vib ibs ib 0

* code t counts up every 150 ns from kit buffers
vt0 tin0 0 dc 0 pwl(0 0 100.0n 0 250.0n 0 250.1n {vdd} 400.0n {vdd} 400.1n 0 550.0n 0 550.1n {vdd} 700.0n {vdd} 700.1n 0 850.0n 0 850.1n {vdd} 1000.0n {vdd} 1000.1n 0 1150.0n 0 1150.1n {vdd} 1300.0n {vdd} 1300.1n 0 1450.0n 0 1450.1n {vdd} 1600.0n {vdd} 1600.1n 0 1750.0n 0 1750.1n {vdd} 1900.0n {vdd} 1900.1n 0 2050.0n 0 2050.1n {vdd} 2200.0n {vdd} 2200.1n 0 2350.0n 0 2350.1n {vdd})
xtbuf0 t0 tin0 vdd 0 sg13g2_buf_1
vt1 tin1 0 dc 0 pwl(0 0 100.0n 0 250.0n 0 250.1n 0 400.0n 0 400.1n {vdd} 550.0n {vdd} 550.1n {vdd} 700.0n {vdd} 700.1n 0 850.0n 0 850.1n 0 1000.0n 0 1000.1n {vdd} 1150.0n {vdd} 1150.1n {vdd} 1300.0n {vdd} 1300.1n 0 1450.0n 0 1450.1n 0 1600.0n 0 1600.1n {vdd} 1750.0n {vdd} 1750.1n {vdd} 1900.0n {vdd} 1900.1n 0 2050.0n 0 2050.1n 0 2200.0n 0 2200.1n {vdd} 2350.0n {vdd} 2350.1n {vdd})
xtbuf1 t1 tin1 vdd 0 sg13g2_buf_1
vt2 tin2 0 dc 0 pwl(0 0 100.0n 0 250.0n 0 250.1n 0 400.0n 0 400.1n 0 550.0n 0 550.1n 0 700.0n 0 700.1n {vdd} 850.0n {vdd} 850.1n {vdd} 1000.0n {vdd} 1000.1n {vdd} 1150.0n {vdd} 1150.1n {vdd} 1300.0n {vdd} 1300.1n 0 1450.0n 0 1450.1n 0 1600.0n 0 1600.1n 0 1750.0n 0 1750.1n 0 1900.0n 0 1900.1n {vdd} 2050.0n {vdd} 2050.1n {vdd} 2200.0n {vdd} 2200.1n {vdd} 2350.0n {vdd} 2350.1n {vdd})
xtbuf2 t2 tin2 vdd 0 sg13g2_buf_1
vt3 tin3 0 dc 0 pwl(0 0 100.0n 0 250.0n 0 250.1n 0 400.0n 0 400.1n 0 550.0n 0 550.1n 0 700.0n 0 700.1n 0 850.0n 0 850.1n 0 1000.0n 0 1000.1n 0 1150.0n 0 1150.1n 0 1300.0n 0 1300.1n {vdd} 1450.0n {vdd} 1450.1n {vdd} 1600.0n {vdd} 1600.1n {vdd} 1750.0n {vdd} 1750.1n {vdd} 1900.0n {vdd} 1900.1n {vdd} 2050.0n {vdd} 2050.1n {vdd} 2200.0n {vdd} 2200.1n {vdd} 2350.0n {vdd} 2350.1n {vdd})
xtbuf3 t3 tin3 vdd 0 sg13g2_buf_1

* both core tails on vbp, drains held at the centre-tap level
vtail tdrain 0 0.5
xtails tdrain vbp vdd vdd sg13_lv_pmos w=20u l=0.5u m=80

* small-signal probes of vbp and of the sink-gate filter, no current in the transient
iprobe vdd vbp dc 0 ac 1
ifilter 0 ib dc 0 ac 0

.option method=gear

.control
tran 0.5n 2500n

* tail current per unit device
let itail = i(vtail)/80*1e6
meas tran tail0 find itail at=245n
meas tran tail8 find itail at=1445n
meas tran tail15 find itail at=2495n
let ibv = i(vib)*1e6
meas tran ib_ua find ibv at=245n
meas tran vbp_max_v find v(vbp) at=245n
meas tran vbp_min_v find v(vbp) at=2495n
let itail_min_ma = tail0*40e-3
let itail_max_ma = tail15*40e-3

* settling of the 7 to 8 carry
let err = abs(itail/tail8 - 1)
meas tran t_carry when err=0.01 cross=last from=1300n to=1445n
let settle_ns = (t_carry - 1300n)*1e9
echo "itail_min_ma = $&itail_min_ma"
echo "itail_max_ma = $&itail_max_ma"
echo "settle_ns = $&settle_ns"
let vdd_v = v(vdd)[0]
set high = "$&vdd_v"
set tail8_carry = "$&tail8"

* Static tail currents from an operating point at each code. A code step can kick the filtered sink
* gate, which then relaxes over microseconds, so the transient's 150 ns steps are not read for them.
* The loop's vectors live in the const plot, which every operating point can see.
setplot const
let itail_code = vector(16)
let code = 0
while code < 16
  let level = $high*(code - 2*floor(code/2))
  alter vt0 dc = $&level
  let level = $high*(floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&level
  let level = $high*(floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&level
  let level = $high*floor(code/8)
  alter vt3 dc = $&level
  op
  let value = i(vtail)/80*1e6
  let itail_code[code] = value
  let code = code + 1
end

* The idle sinks run into the cell supply, so the DAC's output is read as the current of one tail unit,
* which is the diode unit's current at the tail's own drain voltage.
let tail_min_ua = itail_code[0]
let tail_max_ua = itail_code[15]
let lsb_ua = (itail_code[15] - itail_code[0])/15
let dnl_max_lsb = 0
let step_min_lsb = 10
let code = 1
while code < 16
  let d = (itail_code[code] - itail_code[code - 1])/lsb_ua - 1
  if abs(d) > dnl_max_lsb
    let dnl_max_lsb = abs(d)
  end
  if d + 1 < step_min_lsb
    let step_min_lsb = d + 1
  end
  let code = code + 1
end

* what is left of the carry's kick 145 ns after it
let carry_residual_pct = ($tail8_carry/itail_code[8] - 1)*100
echo "tail_min_ua = $&tail_min_ua"
echo "tail_max_ua = $&tail_max_ua"
echo "lsb_ua = $&lsb_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "carry_residual_pct = $&carry_residual_pct"

* vbp time constant at the lowest, middle and highest code, from its impedance
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
ac dec 50 10k 10g
let z = mag(v(vbp))
meas ac z0 find z at=10k
let zn = z/z0
meas ac f0 when zn=0.7071 fall=1
let tau0_ns = 1e9/(2*pi*f0)
let r0_kohm = z0/1e3
echo "tau0_ns = $&tau0_ns"
echo "vbp_r0_kohm = $&r0_kohm"
alter vt0 dc = $high
alter vt1 dc = $high
alter vt2 dc = $high
alter vt3 dc = 0
ac dec 50 10k 10g
let z = mag(v(vbp))
meas ac z7 find z at=10k
let zn = z/z7
meas ac f7 when zn=0.7071 fall=1
let tau7_ns = 1e9/(2*pi*f7)
let r7_kohm = z7/1e3
echo "tau7_ns = $&tau7_ns"
echo "vbp_r7_kohm = $&r7_kohm"
alter vt0 dc = $high
alter vt1 dc = $high
alter vt2 dc = $high
alter vt3 dc = $high
ac dec 50 10k 10g
let z = mag(v(vbp))
meas ac z15 find z at=10k
let zn = z/z15
meas ac f15 when zn=0.7071 fall=1
let tau15_ns = 1e9/(2*pi*f15)
let r15_kohm = z15/1e3
echo "tau15_ns = $&tau15_ns"
echo "vbp_r15_kohm = $&r15_kohm"

* sink-gate filter pole at code 15, from ib to the sinks' gate
alter iprobe ac = 0
alter ifilter ac = 1
ac dec 50 1k 100meg
let h = mag(v(xdac.sinkgate)/v(ib))
meas ac hlow find h at=1k
let hn = h/hlow
meas ac ffilter when hn=0.7071 fall=1
let filter_pole_khz = ffilter/1e3
echo "filter_pole_khz = $&filter_pole_khz"
.endc
.end
