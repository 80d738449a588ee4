* peak_det block bench: vpk against tank amplitude, tank load, decay
xpd p n vpk vdd 0 peak_det

vdd vdd 0 {vdd}

* differential 4 GHz tank around 0.5 V (the centre-tap level) through 50 ohm, amplitude in steps of 300 ns
vamp amp 0 pwl(0 0 300n 0 301n 0.2 600n 0.2 601n 0.25 900n 0.25 901n 0.3 1200n 0.3 1201n 0.33 1500n 0.33 1501n 0.36 1800n 0.36 1801n 0.4 2100n 0.4 2101n 0.45 2400n 0.45 2401n 0.2 2700n 0.2)
bp sp 0 v=0.5 + v(amp)*sin(2*pi*4e9*time)
bn sn 0 v=0.5 - v(amp)*sin(2*pi*4e9*time)
rsp sp p 50
rsn sn n 50

* comparator input on vpk
xload 0 vpk 0 0 sg13_lv_nmos w=4u l=0.5u

.option method=trap

.control
tran 5p 2700n 0 5p
meas tran vpk0 find v(vpk) at=295n
meas tran vpk1 find v(vpk) at=595n
meas tran vpk2 find v(vpk) at=895n
meas tran vpk3 find v(vpk) at=1195n
meas tran vpk4 find v(vpk) at=1495n
meas tran vpk5 find v(vpk) at=1795n
meas tran vpk6 find v(vpk) at=2095n
meas tran vpk7 find v(vpk) at=2395n
meas tran vpk8 find v(vpk) at=2695n
let vpk_0v0 = vpk0
echo "vpk_0v0 = $&vpk_0v0"
let vpk_0v2 = vpk1
echo "vpk_0v2 = $&vpk_0v2"
let vpk_0v25 = vpk2
echo "vpk_0v25 = $&vpk_0v25"
let vpk_0v3 = vpk3
echo "vpk_0v3 = $&vpk_0v3"
let vpk_0v33 = vpk4
echo "vpk_0v33 = $&vpk_0v33"
let vpk_0v36 = vpk5
echo "vpk_0v36 = $&vpk_0v36"
let vpk_0v4 = vpk6
echo "vpk_0v4 = $&vpk_0v4"
let vpk_0v45 = vpk7
echo "vpk_0v45 = $&vpk_0v45"

* effective tank load at 0.33 V from the in-phase current
let ip = (v(sp) - v(p))/50
let cosw = cos(2*pi*4e9*time)
let icos = ip*cosw
meas tran icos_int integ icos from=1300n to=1400n
let cload_ff = 2*icos_int/(0.33*2*pi*4e9*100n)*1e15

* attack from 0 to 0.2 V and decay from 0.45 V to 0.2 V, to within 10 mV of the final value
let aerr = vpk1 - v(vpk)
meas tran t_attack when aerr=10m fall=1 from=300n to=600n
let attack_ns = t_attack*1e9 - 300
meas tran vfinal find v(vpk) at=2695n
let derr = v(vpk) - vfinal
meas tran t_decay when derr=10m fall=last from=2400n
let decay_ns = t_decay*1e9 - 2400
let pdd = -i(vdd)*v(vdd)*1e6
meas tran power_uw avg pdd from=1300n to=1400n
echo "cload_ff = $&cload_ff"
echo "attack_ns = $&attack_ns"
echo "decay_ns = $&decay_ns"
.endc
.end
