* amplitude comparator, vpk against vref, CMOS output
.subckt amp_cmp vpk vref ahi ib vdd vss

* bias, 20 uA per stage
xnin ib ib vss vss sg13_lv_nmos w=4u l=2u $ sinks the 20 uA ib, long for matching
xntail tail ib vss vss sg13_lv_nmos w=4u l=2u $ copy of xnin
xnsink out2 ib vss vss sg13_lv_nmos w=4u l=2u $ copy of xnin

* input pair with mirror load, out1 rises with vpk
* The loads are short so that out1 carries little capacitance. With 1 um loads a 20 mV step
* took 10 ns to decide, longer than a trim trial in the dco bench.
xinp mirror vpk tail vss sg13_lv_nmos w=4u l=0.5u $ near weak inversion for gain, l=0.5u for offset
xinm out1 vref tail vss sg13_lv_nmos w=4u l=0.5u $ matches xinp
xpm mirror mirror vdd vdd sg13_lv_pmos w=1u l=0.5u $ 10 uA load
xpo out1 mirror vdd vdd sg13_lv_pmos w=1u l=0.5u $ matches xpm

* gain stage and output inverter
xp2 out2 out1 vdd vdd sg13_lv_pmos w=2u l=0.5u $ twice xpm, so 20 uA at balance matches xnsink
xinvn ahi out2 vss vss sg13_lv_nmos w=1u l=0.13u $ drives one logic input
xinvp ahi out2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for a centred trip
.ends
