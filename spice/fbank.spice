* fbank: 9-bit binary MOS varactor bank on one tank
.subckt fbank p n f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd vss
* Inversion-mode varactors with the gate on the tank and drain and source on the bit, so a set bit
* depletes the channel and removes capacitance. The tank sits near 0.5 V under the top-biased core,
* so the channel is only formed over part of the cycle. The unit is 0.28 um wide to hold the span
* at ss, -40 C and 1.14 V, where the fine step is smallest and the coarse step does not shrink with
* it. At 0.24 um bands 23 and 24 spanned only 1.36 of the step between them there once settled.
* The kit draws width and length once an instance for all its m copies, so bits 8 to 6 are built
* of instances of 32 units. Drawn as one instance a bit, the bank moved Q by -0.46 and +0.39 degree
* on the worst two ss samples of the iq bench before the split (schematic, extracted coarse banks).

* bit 8
xp8_0 f8 p f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp8_1 f8 p f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp8_2 f8 p f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp8_3 f8 p f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp8_4 f8 p f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp8_5 f8 p f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp8_6 f8 p f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp8_7 f8 p f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn8_0 f8 n f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn8_1 f8 n f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn8_2 f8 n f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn8_3 f8 n f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn8_4 f8 n f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn8_5 f8 n f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn8_6 f8 n f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn8_7 f8 n f8 vss sg13_lv_nmos w=0.28u l=0.13u m=32

* bit 7
xp7_0 f7 p f7 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp7_1 f7 p f7 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp7_2 f7 p f7 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp7_3 f7 p f7 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn7_0 f7 n f7 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn7_1 f7 n f7 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn7_2 f7 n f7 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn7_3 f7 n f7 vss sg13_lv_nmos w=0.28u l=0.13u m=32

* bit 6
xp6_0 f6 p f6 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp6_1 f6 p f6 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn6_0 f6 n f6 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn6_1 f6 n f6 vss sg13_lv_nmos w=0.28u l=0.13u m=32

* bits 5 to 0, one instance a bit
xp5 f5 p f5 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xn5 f5 n f5 vss sg13_lv_nmos w=0.28u l=0.13u m=32
xp4 f4 p f4 vss sg13_lv_nmos w=0.28u l=0.13u m=16
xn4 f4 n f4 vss sg13_lv_nmos w=0.28u l=0.13u m=16
xp3 f3 p f3 vss sg13_lv_nmos w=0.28u l=0.13u m=8
xn3 f3 n f3 vss sg13_lv_nmos w=0.28u l=0.13u m=8
xp2 f2 p f2 vss sg13_lv_nmos w=0.28u l=0.13u m=4
xn2 f2 n f2 vss sg13_lv_nmos w=0.28u l=0.13u m=4
xp1 f1 p f1 vss sg13_lv_nmos w=0.28u l=0.13u m=2
xn1 f1 n f1 vss sg13_lv_nmos w=0.28u l=0.13u m=2
xp0 f0 p f0 vss sg13_lv_nmos w=0.28u l=0.13u m=1
xn0 f0 n f0 vss sg13_lv_nmos w=0.28u l=0.13u m=1
.ends
