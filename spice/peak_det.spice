* tank peak detector, AC-coupled source followers into a held output
.subckt peak_det p n vpk vdd vss

* gate bias at 0.65 vdd
* The followers are AC coupled, so the detector works at any tank level.
xrtop vdd vbias vss rhigh w=0.5u l=47u $ with xrbot, 3 uA
xrbot vbias vss vss rhigh w=0.5u l=86u $ ratio 0.65
xcbias vbias vss cap_cmim w=8u l=8u $ 0.1 pF quiets the bias node

* coupling
xcp p gp cap_cmim w=5u l=5u $ 37 fF, ten times the gate, about 2 fF seen by the tank
xcn n gn cap_cmim w=5u l=5u $ matches xcp
xrgp gp vbias vss rhigh w=0.5u l=20u $ 60 kOhm, far above the tank resistance, 2 ns with xcp
xrgn gn vbias vss rhigh w=0.5u l=20u $ matches xrgp

* followers and hold
xfp vdd gp vpk vss sg13_lv_nmos w=1u l=0.13u $ small for low gate load
xfn vdd gn vpk vss sg13_lv_nmos w=1u l=0.13u $ matches xfp
xhold vpk vss cap_cmim w=8.2u l=8.2u $ 0.1 pF, ripple about 2 mV at 8 GHz, settles within a trim trial
xbleed vpk vss vss rhigh w=0.5u l=80u $ 240 kOhm, 24 ns decay with xhold
.ends
