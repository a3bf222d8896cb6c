* Kedrin reference amplifier
.subckt kd_refamp vdda vssa vref vrg vbp rep

* resistor bias
xrb vdda nb vssa rppd w=0.5u l=67u  $ 35 k, about 20 uA at 1.2 V
xnb nb nb vssa vssa sg13_lv_nmos w=4u l=1u ng=1  $ long diode
xnm pb nb vssa vssa sg13_lv_nmos w=4u l=1u ng=1  $ copies the bias into the PMOS diode
xpb pb pb vdda vdda sg13_lv_pmos w=32u l=1u ng=4  $ PMOS bias diode, wide for a low saturation voltage

* input stage
xpt tail pb vdda vdda sg13_lv_pmos w=16u l=1u ng=2  $ 10 uA tail, half the diode, at the edge of saturation at ss with 1.08 V
xp1 d1 vref tail tail sg13_lv_pmos w=8u l=4u ng=2  $ 32 um2 for offset, low W/L keeps gm, and so the crossover, near 7 MHz
xp2 o1 rep tail tail sg13_lv_pmos w=8u l=4u ng=2  $ matches xp1
xn1 d1 d1 vssa vssa sg13_lv_nmos w=2u l=2u ng=1  $ mirror load, 4 um2 for offset
xn2 o1 d1 vssa vssa sg13_lv_nmos w=2u l=2u ng=1  $ matches xn1

* output stage
xno vrg o1 vssa vssa sg13_lv_nmos w=16u l=2u ng=2  $ eight times xn2 at eight times its current, so no systematic offset
xpo vrg pb vdda vdda sg13_lv_pmos w=64u l=1u ng=8  $ 40 uA load, twice the diode

* Miller compensation with a nulling resistor
xcc o1 cz cap_cmim w=40u l=40u  $ 2.4 pF, 75 degrees at every corner
xrz cz vrg vssa rppd w=1u l=15u  $ about 4 k, zero into the left half plane

* set and filter resistors
xrset rep vssa vssa rppd w=4u l=73.8u  $ R_set, 62.5 uA at 0.30 V, trimmed for head resistance
xrf vrg vbp vssa rppd w=1u l=38u  $ R_f, 10 k: the gate line rolls off below the loop, and settles in 4 time constants of 0.6 us
.ends kd_refamp
