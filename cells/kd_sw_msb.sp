* MSB current switch
.subckt kd_sw_msb c ga gb outa outb vdda
* switch pair
* L = 0.7 um puts |VTH| (body at vdda) at 0.50 V at ss, 0 C and 0.37 V at ff, 85 C;
* W = 280 um holds the common node near 0.59 V at ss, 85 C, so source and cascode keep 50 mV
xma outa ga c vdda sg13_lv_pmos w=280u l=0.7u ng=28 $ 10 um fingers, 128 LSB; 20 um fingers need 27 mV more gate drive at ss, 85 C
xmb outb gb c vdda sg13_lv_pmos w=280u l=0.7u ng=28 $ mirror of xma

* common-node reservoir
* Both switches are nearly off while the gates cross at mid-supply, and the cell current
* then charges the common node. The MIM capacitor holds that rise to 50 mV.
xcn c vdda cap_cmim w=38.3u l=38.3u $ 2.2 pF, for the worst crossing, ff at 85 C and 1.08 V
.ends kd_sw_msb
