* Kedrin cascoded PMOS source array
.subckt kd_array vdda vrg vbp vbc rep c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24

* MSB cells, sixteen 8-LSB units each
* Every unit is its own instance, so each draws its own length and width error.
xs0_0 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8 um2 a LSB for 0.7 % a LSB, V_OV 0.20 V at ss hot
xs0_1 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_2 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_3 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_4 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_5 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_6 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_7 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_8 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_9 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_10 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_11 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_12 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_13 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_14 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs0_15 s0 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc0 c0 vbc s0 vdda sg13_lv_pmos w=384u l=0.3u ng=96  $ V_DSAT 0.16 V at 278 uA, ss hot
xs1_0 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_1 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_2 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_3 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_4 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_5 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_6 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_7 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_8 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_9 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_10 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_11 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_12 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_13 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_14 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs1_15 s1 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc1 c1 vbc s1 vdda sg13_lv_pmos w=384u l=0.3u ng=96  $ MSB cascode
xs2_0 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_1 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_2 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_3 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_4 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_5 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_6 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_7 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_8 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_9 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_10 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_11 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_12 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_13 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_14 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs2_15 s2 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc2 c2 vbc s2 vdda sg13_lv_pmos w=384u l=0.3u ng=96  $ MSB cascode
xs3_0 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_1 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_2 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_3 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_4 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_5 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_6 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_7 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_8 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_9 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_10 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_11 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_12 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_13 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_14 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs3_15 s3 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc3 c3 vbc s3 vdda sg13_lv_pmos w=384u l=0.3u ng=96  $ MSB cascode
xs4_0 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_1 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_2 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_3 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_4 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_5 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_6 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_7 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_8 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_9 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_10 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_11 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_12 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_13 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_14 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs4_15 s4 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc4 c4 vbc s4 vdda sg13_lv_pmos w=384u l=0.3u ng=96  $ MSB cascode
xs5_0 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_1 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_2 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_3 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_4 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_5 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_6 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_7 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_8 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_9 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_10 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_11 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_12 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_13 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_14 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs5_15 s5 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc5 c5 vbc s5 vdda sg13_lv_pmos w=384u l=0.3u ng=96  $ MSB cascode
xs6_0 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_1 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_2 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_3 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_4 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_5 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_6 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_7 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_8 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_9 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_10 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_11 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_12 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_13 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_14 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xs6_15 s6 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc6 c6 vbc s6 vdda sg13_lv_pmos w=384u l=0.3u ng=96  $ MSB cascode

* middle cells, one unit each
xs7 s7 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc7 c7 vbc s7 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs8 s8 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc8 c8 vbc s8 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs9 s9 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc9 c9 vbc s9 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs10 s10 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc10 c10 vbc s10 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs11 s11 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc11 c11 vbc s11 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs12 s12 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc12 c12 vbc s12 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs13 s13 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc13 c13 vbc s13 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs14 s14 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc14 c14 vbc s14 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs15 s15 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc15 c15 vbc s15 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs16 s16 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc16 c16 vbc s16 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs17 s17 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc17 c17 vbc s17 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs18 s18 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc18 c18 vbc s18 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs19 s19 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc19 c19 vbc s19 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs20 s20 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc20 c20 vbc s20 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16
xs21 s21 vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xc21 c21 vbc s21 vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ MSB cascode over 16

* binary cells, narrower devices of the unit's length
xs22 s22 vbp vdda vdda sg13_lv_pmos w=14u l=2.3u ng=2  $ 4 LSB, half a unit, 7 um fingers kept
xc22 c22 vbc s22 vdda sg13_lv_pmos w=12u l=0.3u ng=3  $ 4 LSB cascode at the MSB density
xs23 s23 vbp vdda vdda sg13_lv_pmos w=7u l=2.3u ng=1  $ 2 LSB, one 7 um finger
xc23 c23 vbc s23 vdda sg13_lv_pmos w=6u l=0.3u ng=2  $ 2 LSB cascode at the MSB density
xs24 s24 vbp vdda vdda sg13_lv_pmos w=3.5u l=2.3u ng=1  $ 1 LSB, eighth of a unit
xc24 c24 vbc s24 vdda sg13_lv_pmos w=3u l=0.3u ng=1  $ 1 LSB cascode at the MSB density

* reference replica, 32 LSB on the amplifier's own gate line
xr0 sr vrg vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xr1 sr vrg vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xr2 sr vrg vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xr3 sr vrg vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ 8-LSB unit
xcr rep vbc sr vdda sg13_lv_pmos w=96u l=0.3u ng=24  $ cascode at the MSB density
.ends kd_array
