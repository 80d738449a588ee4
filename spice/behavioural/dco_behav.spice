* Behavioural quadrature DCO with its divide-by-32, fitted to the dco and divider benches
.subckt dco_behav i_p i_n q_p q_n ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss
+ fnom=4e9 fbase=3.65e9 kc=24e6 kf=105e3 amp=0.55 tdiv=150p sharp=60

* codes read at mid supply
bcode coarse vss v = (v(c4,vss)>v(vdd,vss)/2 ? 16 : 0) + (v(c3,vss)>v(vdd,vss)/2 ? 8 : 0)
+ + (v(c2,vss)>v(vdd,vss)/2 ? 4 : 0) + (v(c1,vss)>v(vdd,vss)/2 ? 2 : 0) + (v(c0,vss)>v(vdd,vss)/2 ? 1 : 0)
bfine fine vss v = (v(f8,vss)>v(vdd,vss)/2 ? 256 : 0) + (v(f7,vss)>v(vdd,vss)/2 ? 128 : 0)
+ + (v(f6,vss)>v(vdd,vss)/2 ? 64 : 0) + (v(f5,vss)>v(vdd,vss)/2 ? 32 : 0) + (v(f4,vss)>v(vdd,vss)/2 ? 16 : 0)
+ + (v(f3,vss)>v(vdd,vss)/2 ? 8 : 0) + (v(f2,vss)>v(vdd,vss)/2 ? 4 : 0) + (v(f1,vss)>v(vdd,vss)/2 ? 2 : 0)
+ + (v(f0,vss)>v(vdd,vss)/2 ? 1 : 0)

* Phase in cycles is kept relative to fnom*time, so the integrator node stays small and keeps its precision.
* The source is off at the operating point, so the phase starts at zero instead of where the leak balances it.
bphase vss phase i = (time > 0 ? 1 : 0) * (fbase + kc*v(coarse,vss) + kf*v(fine,vss) - fnom) * 1e-9
cphase phase vss 1e-9
rphase phase vss 1e18

* tanks, Q lagging I
bi_p i_p vss v = v(vdd,vss) + amp*sin(2*pi*(fnom*time + v(phase,vss)))
bi_n i_n vss v = v(vdd,vss) - amp*sin(2*pi*(fnom*time + v(phase,vss)))
bq_p q_p vss v = v(vdd,vss) - amp*cos(2*pi*(fnom*time + v(phase,vss)))
bq_n q_n vss v = v(vdd,vss) + amp*cos(2*pi*(fnom*time + v(phase,vss)))

* Johnson outputs: bit k rises two DCO cycles after bit k-1, each 16 cycles high
bph0 ph0 vss v = v(vdd,vss)/2*(1 + tanh(sharp*sin(2*pi*((fnom*(time - tdiv) + v(phase,vss))/32 - 1/16))))
bph1 ph1 vss v = v(vdd,vss)/2*(1 + tanh(sharp*sin(2*pi*((fnom*(time - tdiv) + v(phase,vss))/32 - 2/16))))
bph2 ph2 vss v = v(vdd,vss)/2*(1 + tanh(sharp*sin(2*pi*((fnom*(time - tdiv) + v(phase,vss))/32 - 3/16))))
bph3 ph3 vss v = v(vdd,vss)/2*(1 + tanh(sharp*sin(2*pi*((fnom*(time - tdiv) + v(phase,vss))/32 - 4/16))))
bph4 ph4 vss v = v(vdd,vss)/2*(1 + tanh(sharp*sin(2*pi*((fnom*(time - tdiv) + v(phase,vss))/32 - 5/16))))
bph5 ph5 vss v = v(vdd,vss)/2*(1 + tanh(sharp*sin(2*pi*((fnom*(time - tdiv) + v(phase,vss))/32 - 6/16))))
bph6 ph6 vss v = v(vdd,vss)/2*(1 + tanh(sharp*sin(2*pi*((fnom*(time - tdiv) + v(phase,vss))/32 - 7/16))))
bph7 ph7 vss v = v(vdd,vss)/2*(1 + tanh(sharp*sin(2*pi*((fnom*(time - tdiv) + v(phase,vss))/32 - 8/16))))
.ends
