* 4 LSB current switch
.subckt kd_sw_lsb c ga gb outa outb vdda
* switch pair
xma outa ga c vdda sg13_lv_pmos w=8.75u l=0.7u ng=1 $ MSB pair scaled by 1/32
xmb outb gb c vdda sg13_lv_pmos w=8.75u l=0.7u ng=1 $ mirror of xma

* common-node reservoir
xcn c vdda cap_cmim w=6.77u l=6.77u $ 69 fF, the MSB's over 32

* no gate-load dummies, as in kd_sw_mid

* feedthrough trim, as in kd_sw_mid
xfa outb ga outb vdda sg13_lv_pmos w=1.9u l=0.13u ng=1 $ trimmed for the MSB cell's centroid at tt
xfb outa gb outa vdda sg13_lv_pmos w=1.9u l=0.13u ng=1 $ mirror of xfa
.ends kd_sw_lsb
