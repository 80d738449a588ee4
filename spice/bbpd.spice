* Bang-bang phase detector, TSPC sampler and retiming flop
.subckt bbpd ref div e vdd vss

* refb for the retiming flop
xpi refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xni refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u

* sampling flop, div on the rising ref edge
xp1s xs div vdd vdd sg13_lv_pmos w=2u l=0.13u  $ series pair at ss sets the 4 GHz limit
xp2s as ref xs vdd sg13_lv_pmos w=2u l=0.13u
xn1s as div vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3s bs ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2s bs as ys vss sg13_lv_nmos w=1u l=0.13u
xn3s ys ref vss vss sg13_lv_nmos w=1u l=0.13u
xp4s nbs bs vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4s nbs ref zs vss sg13_lv_nmos w=1u l=0.13u
xn5s zs bs vss vss sg13_lv_nmos w=1u l=0.13u
xp6s qs nbs vdd vdd sg13_lv_pmos w=1u l=0.13u  $ light load, only the retiming flop
xn6s qs nbs vss vss sg13_lv_nmos w=0.5u l=0.13u

* retiming flop on the falling ref edge
* e then settles half a period before the logic samples it on the next rising REF edge.
xp1r xr qs vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2r ar refb xr vdd sg13_lv_pmos w=2u l=0.13u
xn1r ar qs vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3r br refb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2r br ar yr vss sg13_lv_nmos w=1u l=0.13u
xn3r yr refb vss vss sg13_lv_nmos w=1u l=0.13u
xp4r nbr br vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4r nbr refb zr vss sg13_lv_nmos w=1u l=0.13u
xn5r zr br vss vss sg13_lv_nmos w=1u l=0.13u
xp6r e nbr vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ static output for a kit cell input
xn6r e nbr vss vss sg13_lv_nmos w=0.75u l=0.13u
.ends
