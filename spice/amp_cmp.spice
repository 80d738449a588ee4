* amplitude comparator, vpk against vref, CMOS output
.subckt amp_cmp vpk vref ahi ib vdd vss

* bias, 10 uA per stage
xnin ib ib vss vss sg13_lv_nmos w=4u l=2u $ sinks the 20 uA ib, long for matching
xntail tail ib vss vss sg13_lv_nmos w=2u l=2u $ half of xnin, 10 uA
xnsink out2 ib vss vss sg13_lv_nmos w=2u l=2u $ half of xnin, 10 uA

* input pair with mirror load, out1 rises with vpk
xinp mirror vpk tail vss sg13_lv_nmos w=4u l=0.5u $ near weak inversion for gain, l=0.5u for offset
xinm out1 vref tail vss sg13_lv_nmos w=4u l=0.5u $ matches xinp
xpm mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u $ 5 uA load
xpo out1 mirror vdd vdd sg13_lv_pmos w=2u l=1u $ matches xpm

* gain stage and output inverter
xp2 out2 out1 vdd vdd sg13_lv_pmos w=4u l=1u $ twice xpm, so 10 uA at balance matches xnsink
xinvn ahi out2 vss vss sg13_lv_nmos w=1u l=0.13u $ drives one logic input
xinvp ahi out2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for a centred trip
.ends
