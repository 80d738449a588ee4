* Bang-bang phase detector, sense-amplifier flop and retiming flop
.subckt bbpd ref div e vdd vss

* complement of div for the differential front end
* Its delay only moves the decision point, which the detector bench measures.
xdip divb div vdd vdd sg13_lv_pmos w=1u l=0.13u  $ small, it loads ph0 and the clock buffers
xdin divb div vss vss sg13_lv_nmos w=0.5u l=0.13u

* refb for the retiming flop
xpi refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xni refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u

* StrongARM front end, evaluates while ref is high
* sn falls when div is above divb at the edge
xtail tl ref vss vss sg13_lv_nmos w=4u l=0.13u  $ wide, so the qlag copy decides within a 4 GHz half period at ss
xinp xp div tl vss sg13_lv_nmos w=2u l=0.13u  $ small, it loads ph0 and the clock buffers
xinn xn divb tl vss sg13_lv_nmos w=2u l=0.13u
xlnp sn sp xp vss sg13_lv_nmos w=2u l=0.13u  $ wide, its noise at balance is referred through a weak input pair
xlnn sp sn xn vss sg13_lv_nmos w=2u l=0.13u
xlpp sn sp vdd vdd sg13_lv_pmos w=1u l=0.13u
xlpn sp sn vdd vdd sg13_lv_pmos w=1u l=0.13u

* always-on short between the input drains
* A DIV edge that comes while the latch regenerates turns one input device off, which leaves
* that side with no pull-down and parks the outputs for hundreds of ps. The short keeps a path.
xshort xp vdd xn vss sg13_lv_nmos w=0.3u l=0.13u  $ narrow to keep input gain, but short, as at l=1u the outputs parked again at ss

* precharge while ref is low, internal nodes too, so no charge is left from the last decision
xrsp sp ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ must recharge within 125 ps at 4 GHz
xrsn sn ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrxp xp ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrxn xn ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* inverters between the front end and the latch
* The latch's input devices load sp and sn by a capacitance that depends on the stored state,
* which gave 2.7 ps of hysteresis at ss. Both inverters sit in the same state during precharge.
xisp nsp sp vdd vdd sg13_lv_pmos w=1.12u l=0.13u  $ kit inv_1 sizes
xisn nsp sp vss vss sg13_lv_nmos w=0.74u l=0.13u
xinp2 nsn sn vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xinn2 nsn sn vss vss sg13_lv_nmos w=0.74u l=0.13u

* SR latch of NOR pairs, holds while both inputs are low
* q is high when div was high at the rising ref edge
xsn1 qb nsn vss vss sg13_lv_nmos w=0.74u l=0.13u  $ kit nor2_1 sizes
xsn2 qb q vss vss sg13_lv_nmos w=0.74u l=0.13u
xsp1 sa nsn vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xsp2 qb q sa vdd sg13_lv_pmos w=1.12u l=0.13u
xrn1 q nsp vss vss sg13_lv_nmos w=0.74u l=0.13u
xrn2 q qb vss vss sg13_lv_nmos w=0.74u l=0.13u
xrp1 ra nsp vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xrp2 q qb ra vdd sg13_lv_pmos w=1.12u l=0.13u

* retiming flop on the falling ref edge
* e then settles half a period before the logic samples it on the next rising REF edge.
xp1r xr q vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2r ar refb xr vdd sg13_lv_pmos w=2u l=0.13u
xn1r ar q vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3r br refb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2r br ar yr vss sg13_lv_nmos w=1u l=0.13u
xn3r yr refb vss vss sg13_lv_nmos w=1u l=0.13u
xp4r nbr br vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4r nbr refb zr vss sg13_lv_nmos w=1u l=0.13u
xn5r zr br vss vss sg13_lv_nmos w=1u l=0.13u
xp6r e nbr vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ static output for a kit cell input
xn6r e nbr vss vss sg13_lv_nmos w=0.75u l=0.13u
.ends
