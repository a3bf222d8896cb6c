* Middle current switch
.subckt kd_sw_mid c ga gb outa outb vdda
* switch pair
xma outa ga c vdda sg13_lv_pmos w=17.5u l=0.7u ng=2 $ MSB pair scaled by 1/16 at its finger width
xmb outb gb c vdda sg13_lv_pmos w=17.5u l=0.7u ng=2 $ mirror of xma

* common-node reservoir
xcn c vdda cap_cmim w=9.57u l=9.57u $ 137 fF, the MSB's 2.2 pF over 16, so the node moves as the MSB's does

* gate load trim
* The dummies hang on vdda, not on the common node. On the common node their channel charge
* was dumped into a node that only 1/16 of the MSB current can restore.
xda vdda ga vdda vdda sg13_lv_pmos w=88u l=0.7u ng=8 $ crossing time equal to the MSB cell's at tt
xdb vdda gb vdda vdda sg13_lv_pmos w=88u l=0.7u ng=8 $ mirror of xda

* feedthrough trim
* A one-finger switch couples about 20 % more gate charge into its output, per unit of current,
* than the 14-finger MSB switch. The overlap of a small device from each gate to the opposite
* output cancels the excess, so the output step has the MSB cell's centroid.
xfa outb ga outb vdda sg13_lv_pmos w=1.5u l=0.13u ng=1
xfb outa gb outa vdda sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends kd_sw_mid
