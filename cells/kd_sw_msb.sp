* MSB current switch
.subckt kd_sw_msb c ga gb outa outb vdda
* switch pair
* L = 0.7 um puts |VTH| (body at vdda) at 0.50 V at ss, 0 C and 0.37 V at ff, 85 C;
* W = 140 um holds the common node at 0.66 V with 278 uA at ss, 0 C, gate at 0 V
xma outa ga c vdda sg13_lv_pmos w=140u l=0.7u ng=14 $ 10 um fingers, 128 LSB
xmb outb gb c vdda sg13_lv_pmos w=140u l=0.7u ng=14 $ mirror of xma

* common-node reservoir
* Both switches are nearly off while the gates cross at mid-supply, and the cell current
* then charges the common node. The MIM capacitor cuts that rise from 240 mV to 80 mV.
xcn c vdda cap_cmim w=20u l=20u $ 0.6 pF
.ends kd_sw_msb
