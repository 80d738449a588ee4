bbpd block bench at 4 GHz, the qlag sequence check
* Two detectors sample a 4 GHz clock on another 4 GHz clock 62.5 ps apart, as xqlag samples Qb on I.
* With Q lagging, Qb rises a quarter period before I and e must read high; with Q leading it is
* a quarter period late and e must read low. Clocks come through 50 ohm and kit buffers.

vdd vdd 0 {vdd}
vlate vlate 0 {vdd}
vearly vearly 0 {vdd}

* I and the two Qb, 30 ps edges
vi is 0 pulse(0 {vdd} 200p 30p 30p 95p 250p)
vqe qes 0 pulse(0 {vdd} 137.5p 30p 30p 95p 250p)
vql qls 0 pulse(0 {vdd} 262.5p 30p 30p 95p 250p)
ri is iin 50
rqe qes qein 50
rql qls qlin 50
xbi clk_i iin vdd 0 sg13g2_buf_16
xbqe qb_early qein vdd 0 sg13g2_buf_16
xbql qb_late qlin vdd 0 sg13g2_buf_16
xw_i clk_i 0 cparasitic c=80f
xw_qe qb_early 0 cparasitic c=80f
xw_ql qb_late 0 cparasitic c=80f

xlag clk_i qb_early e_lag vearly 0 bbpd
xlead clk_i qb_late e_lead vlate 0 bbpd
xl1 o1 e_lag vdd 0 sg13g2_buf_1
xl2 o2 e_lead vdd 0 sg13g2_buf_1

.tran 2p 12n 0 2p
.control
run
let half = v(vdd)[0] / 2

* e is read where the logic would sample it, every REF period, over the last 8 ns
meas tran lag_low min v(e_lag) from=4n to=12n
meas tran lead_high max v(e_lead) from=4n to=12n
let qlag_margin_v = lag_low - half
let qlead_margin_v = half - lead_high

* detector power with a 4 GHz clock
meas tran ilag avg i(vearly) from=4n to=12n
let power_4g_uw = -ilag * v(vdd)[0] * 1e6

print qlag_margin_v
print qlead_margin_v
print power_4g_uw
.endc
.end
