* coil: 1.5 nH differential, centre-tapped, Q = 10 at 4 GHz and 27 C
.subckt coil p n ct
* The kit has no inductor model, so the coil is a pi model of ideal L, R, K and C elements.

* Winding halves, 0.5 nH each with k = 0.5, so 2 x 0.5n x 1.5 = 1.5 nH across p and n and about
* 0.125 nH of common-mode inductance at ct. The series R is its 27 C value, because the corner
* headers leave ngspice at its default tnom of 27 C.
l1 p a 0.5n
r1 a ct 1.73 tc1=3.8e-3
r2 ct b 1.73 tc1=3.8e-3
l2 b n 0.5n
k12 l1 l2 0.5

* oxide and substrate
cox1 p sub1 40f
rsub1 sub1 0 400
cox2 n sub2 40f
rsub2 sub2 0 400
.ends
