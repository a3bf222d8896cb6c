* Middle current switch
.subckt kd_sw_mid c ga gb outa outb vdda
* switch pair
xma outa ga c vdda sg13_lv_pmos w=17.5u l=0.7u ng=2 $ MSB pair scaled by 1/16 at its finger width
xmb outb gb c vdda sg13_lv_pmos w=17.5u l=0.7u ng=2 $ mirror of xma

* common-node reservoir
xcn c vdda cap_cmim w=9.57u l=9.57u $ 137 fF, the MSB's 2.2 pF over 16, so the node moves as the MSB's does

* No gate-load dummies. kd_lds_light's final stage is the MSB stage over 16, so this
* switch alone is the load it is sized for, and the gate crosses with the MSB gates.

* feedthrough trim
* With the three clock branches together, the drawn middle cell steps about 25 ps after
* the MSB cell at tt. A small device from each gate to the opposite output brings it onto
* the MSB cell's centroid. Its shift follows the supply as that lag does, so one width
* holds within 8 ps at every corner (steps bench, extracted slices and clock driver).
xfa outb ga outb vdda sg13_lv_pmos w=0.69u l=0.13u ng=1 $ trimmed for the MSB cell's centroid at tt, ss_hot and ff_cold
xfb outa gb outa vdda sg13_lv_pmos w=0.69u l=0.13u ng=1 $ mirror of xfa
.ends kd_sw_mid
