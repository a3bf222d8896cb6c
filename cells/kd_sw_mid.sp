* Middle current switch
.subckt kd_sw_mid c ga gb outa outb vdda
* switch pair
xma outa ga c vdda sg13_lv_pmos w=8.75u l=0.7u ng=1 $ MSB pair scaled by 1/16, same common node
xmb outb gb c vdda sg13_lv_pmos w=8.75u l=0.7u ng=1 $ mirror of xma

* gate load trim
* The dummies sit on the common node like the switch itself, so each gate sees the MSB gate's
* capacitance over the whole swing and the driver delay matches the MSB cells.
xda c ga c vdda sg13_lv_pmos w=124u l=0.7u ng=12 $ trimmed for equal crossing time with the MSB cell
xdb c gb c vdda sg13_lv_pmos w=124u l=0.7u ng=12 $ mirror of xda
.ends kd_sw_mid
