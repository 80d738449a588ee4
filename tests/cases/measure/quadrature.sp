* four 4 GHz phases through equal rc loads, q 87 degrees behind i
* ngspice -b quadrature.sp writes quadrature.txt, which tests/test_measure.py reads
vi si 0 sin(0.6 0.5 4g 0 0 0)
vq sq 0 sin(0.6 0.5 4g 0 0 -87)
vib sib 0 sin(0.6 0.5 4g 0 0 180)
vqb sqb 0 sin(0.6 0.5 4g 0 0 90)
ri si i 100
rq sq q 100
rib sib ib 100
rqb sqb qb 100
ci i 0 50f
cq q 0 50f
cib ib 0 50f
cqb qb 0 50f
.control
tran 5p 2.5n 0 5p
wrdata quadrature.txt v(i) v(q) v(ib) v(qb)
.endc
.end
