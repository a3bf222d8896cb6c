* Middle current switch
.subckt kd_sw_mid c ga gb outa outb vdda
* switch pair
xma outa ga c vdda sg13_lv_pmos w=17.5u l=0.7u ng=2 $ MSB pair scaled by 1/16 at its finger width
xmb outb gb c vdda sg13_lv_pmos w=17.5u l=0.7u ng=2 $ mirror of xma

* common-node reservoir
xcn c vdda cap_cmim w=9.57u l=9.57u $ 137 fF, the MSB's 2.2 pF over 16, so the node moves as the MSB's does

* No gate-load dummies. With the 280 um MSB switch, dummies that matched the MSB gate's
* charge moved this cell's gate crossing by only 10 ps for 44 um less, and cost about 1 mW
* at tt in the sine. The gate crossing is matched by the slice's clock branch instead (kd_clkdrv).

* feedthrough trim
* A two-finger switch on the schematic couples more gate charge into its output, per unit of
* current, than the drawn MSB switch, and its common node holds back more charge. The overlap
* of a small device from each gate to the opposite output cancels the excess, so the output
* step has the MSB cell's centroid (steps bench, tt, with the slice extracted).
xfa outb ga outb vdda sg13_lv_pmos w=3.01u l=0.13u ng=1 $ trimmed for the MSB cell's centroid at tt
xfb outa gb outa vdda sg13_lv_pmos w=3.01u l=0.13u ng=1 $ mirror of xfa
.ends kd_sw_mid
