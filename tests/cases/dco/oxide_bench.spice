* a bench's top level over the two-level cells, with inline comments and a kit passive
xtop n1 n2 c vdd 0 top $ the cell under test
xdrv c cin vdd 0 sg13g2_inv_1 ; code driver
xn0 n2 cin 0 0 sg13_lv_nmos w=1u l=0.13u $ a top-level device
xw n1 0 cparasitic c=5f
.control
xnot a b c notacell
.endc
