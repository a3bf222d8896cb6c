* 2 LSB current switch
.subckt kd_sw_lsb2 c ga gb outa outb vdda
* switch pair
xma outa ga c vdda sg13_lv_pmos w=4.375u l=0.7u ng=1 $ MSB pair scaled by 1/64
xmb outb gb c vdda sg13_lv_pmos w=4.375u l=0.7u ng=1 $ mirror of xma

* common-node reservoir
xcn c vdda cap_cmim w=4.79u l=4.79u $ 34 fF, the MSB's over 64

* gate load trim, on vdda as in kd_sw_mid
xda vdda ga vdda vdda sg13_lv_pmos w=94u l=0.7u ng=8 $ the MSB gate's charge with the switch
xdb vdda gb vdda vdda sg13_lv_pmos w=94u l=0.7u ng=8 $ mirror of xda

* feedthrough trim, as in kd_sw_mid
* Half the 4 LSB cell's trim for half its current. The steps bench does not step this cell.
xfa outb ga outb vdda sg13_lv_pmos w=0.38u l=0.13u ng=1
xfb outa gb outa vdda sg13_lv_pmos w=0.38u l=0.13u ng=1
.ends kd_sw_lsb2
