* aitq_logic under d_cosim with early held low, fine code must climb

* stimulus: REF 125 MHz, rst_n released at 0.5 ns, every other input low
vref  ref  0 pulse(0 1.2 2n 50p 50p 3.95n 8n)
vrst  rst  0 pwl(0 0 0.5n 0 0.55n 1.2)
vlow  low  0 0

abits [ref rst low] [dref drst dlow] tobits
.model tobits adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* d_cosim takes each vector with its top bit first
alogic [dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow drst dref]
+ [g2 g1 g0 fail sat track lol lock divrst biasen t3 t2 t1 t0
+  f8 f7 f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0] logic
.model logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/rtl/aitq_cosim.vvp" "+coarse=14" "+fine=100" "+tail=9" "+gear=0" "+biaswait=2"]

* codes back to volts for measuring
afine [f8 f7 f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0 biasen divrst]
+ [vf8 vf7 vf6 vf5 vf4 vf3 vf2 vf1 vf0 vc4 vc3 vc2 vc1 vc0 vbias vdivrst] tovolts
.model tovolts dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
bfine fine 0 v = 256*v(vf8) + 128*v(vf7) + 64*v(vf6) + 32*v(vf5) + 16*v(vf4) + 8*v(vf3)
+ + 4*v(vf2) + 2*v(vf1) + v(vf0)
bcoarse coarse 0 v = 16*v(vc4) + 8*v(vc3) + 4*v(vc2) + 2*v(vc1) + v(vc0)

.control
tran 50p 200n
meas tran coarse_1ns find v(coarse) at=1n
meas tran fine_1ns find v(fine) at=1n
meas tran bias_1ns find v(vbias) at=1n
meas tran divrst_1ns find v(vdivrst) at=1n
meas tran divrst_40ns find v(vdivrst) at=40n
meas tran divrst_release when v(vdivrst)=0.5 fall=1
meas tran fine_40ns find v(fine) at=40n
meas tran fine_100ns find v(fine) at=100n
meas tran fine_200ns find v(fine) at=200n
.endc
.end
