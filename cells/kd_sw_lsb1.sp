* 1 LSB current switch
.subckt kd_sw_lsb1 c ga gb outa outb vdda
* switch pair
xma outa ga c vdda sg13_lv_pmos w=2.2u l=0.7u ng=1 $ MSB pair scaled by 1/128
xmb outb gb c vdda sg13_lv_pmos w=2.2u l=0.7u ng=1 $ mirror of xma

* common-node reservoir
xcn c vdda cap_cmim w=9.57u l=9.57u $ 137 fF, the middle cell's, because the dummies bring its gate charge

* gate-load dummies
* kd_lds_light drives every low cell with the final stage sized for the middle switch.
* The dummies make up the difference on the common node, like the switch itself, so
* each gate sees the middle cell's load and the latch keeps its rise and fall balanced.
xda c ga c vdda sg13_lv_pmos w=15.3u l=0.7u ng=2 $ the middle switch less this one
xdb c gb c vdda sg13_lv_pmos w=15.3u l=0.7u ng=2 $ mirror of xda

* feedthrough trim, as in kd_sw_mid
xfa outb ga outb vdda sg13_lv_pmos w=0.25u l=0.13u ng=1 $ trimmed between tt and ff_cold, about 420 ps a um (steps bench)
xfb outa gb outa vdda sg13_lv_pmos w=0.25u l=0.13u ng=1 $ mirror of xfa
.ends kd_sw_lsb1
