* 1 LSB current switch
.subckt kd_sw_lsb1 c ga gb outa outb vdda
* switch pair
xma outa ga c vdda sg13_lv_pmos w=1.1u l=0.7u ng=1 $ MSB pair scaled by 1/128
xmb outb gb c vdda sg13_lv_pmos w=1.1u l=0.7u ng=1 $ mirror of xma

* common-node reservoir
xcn c vdda cap_cmim w=1.8u l=1.8u $ 4.9 fF, the MSB's over 128

* gate load trim, on vdda as in kd_sw_mid
xda vdda ga vdda vdda sg13_lv_pmos w=47.5u l=0.7u ng=4 $ the MSB gate's charge with the switch
xdb vdda gb vdda vdda sg13_lv_pmos w=47.5u l=0.7u ng=4 $ mirror of xda

* feedthrough trim, as in kd_sw_mid
* A minimum device on both terminals would cancel twice the excess, so only its drain
* overlap couples to the output. Source and gate are tied, so it never conducts.
xfa outb ga ga vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
xfb outa gb gb vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends kd_sw_lsb1
