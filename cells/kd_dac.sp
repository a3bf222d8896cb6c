* Kedrin 10-bit current-steering DAC
.subckt kd_dac vdda vssa vddd vssd clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 vref iouta ioutb

* clock, bias and sources
xclock clk cks cksb ckm ckmb ckl cklb vddd vssd kd_clkdrv
xref vdda vssa vref vrg vbp rep kd_refamp
xcascode vdda vssa vbp vbc kd_casbias
xarray vdda vrg vbp vbc rep c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 kd_array

* MSB slice
xmsb t0 t1 t2 t3 t4 t5 t6 cks cksb c0 c1 c2 c3 c4 c5 c6 iouta ioutb vddd vssd vdda kd_msb_slice

* middle cells
xlatch7 t7 ckm ckmb ga7 gb7 vddd vssd kd_lds
xswitch7 c7 ga7 gb7 iouta ioutb vdda kd_sw_mid
xlatch8 t8 ckm ckmb ga8 gb8 vddd vssd kd_lds
xswitch8 c8 ga8 gb8 iouta ioutb vdda kd_sw_mid
xlatch9 t9 ckm ckmb ga9 gb9 vddd vssd kd_lds
xswitch9 c9 ga9 gb9 iouta ioutb vdda kd_sw_mid
xlatch10 t10 ckm ckmb ga10 gb10 vddd vssd kd_lds
xswitch10 c10 ga10 gb10 iouta ioutb vdda kd_sw_mid
xlatch11 t11 ckm ckmb ga11 gb11 vddd vssd kd_lds
xswitch11 c11 ga11 gb11 iouta ioutb vdda kd_sw_mid
xlatch12 t12 ckm ckmb ga12 gb12 vddd vssd kd_lds
xswitch12 c12 ga12 gb12 iouta ioutb vdda kd_sw_mid
xlatch13 t13 ckm ckmb ga13 gb13 vddd vssd kd_lds
xswitch13 c13 ga13 gb13 iouta ioutb vdda kd_sw_mid
xlatch14 t14 ckm ckmb ga14 gb14 vddd vssd kd_lds
xswitch14 c14 ga14 gb14 iouta ioutb vdda kd_sw_mid
xlatch15 t15 ckm ckmb ga15 gb15 vddd vssd kd_lds
xswitch15 c15 ga15 gb15 iouta ioutb vdda kd_sw_mid
xlatch16 t16 ckm ckmb ga16 gb16 vddd vssd kd_lds
xswitch16 c16 ga16 gb16 iouta ioutb vdda kd_sw_mid
xlatch17 t17 ckm ckmb ga17 gb17 vddd vssd kd_lds
xswitch17 c17 ga17 gb17 iouta ioutb vdda kd_sw_mid
xlatch18 t18 ckm ckmb ga18 gb18 vddd vssd kd_lds
xswitch18 c18 ga18 gb18 iouta ioutb vdda kd_sw_mid
xlatch19 t19 ckm ckmb ga19 gb19 vddd vssd kd_lds
xswitch19 c19 ga19 gb19 iouta ioutb vdda kd_sw_mid
xlatch20 t20 ckm ckmb ga20 gb20 vddd vssd kd_lds
xswitch20 c20 ga20 gb20 iouta ioutb vdda kd_sw_mid
xlatch21 t21 ckm ckmb ga21 gb21 vddd vssd kd_lds
xswitch21 c21 ga21 gb21 iouta ioutb vdda kd_sw_mid

* binary LSB cells, 4, 2 and 1 LSB
xlatch22 t22 ckl cklb ga22 gb22 vddd vssd kd_lds
xswitch22 c22 ga22 gb22 iouta ioutb vdda kd_sw_lsb
xlatch23 t23 ckl cklb ga23 gb23 vddd vssd kd_lds
xswitch23 c23 ga23 gb23 iouta ioutb vdda kd_sw_lsb2
xlatch24 t24 ckl cklb ga24 gb24 vddd vssd kd_lds
xswitch24 c24 ga24 gb24 iouta ioutb vdda kd_sw_lsb1

* output bus wiring, estimated
xbusa iouta vssa cparasitic c=150f $ 25 taps along about 600 um of wide Metal3
xbusb ioutb vssa cparasitic c=150f $ mirror of the IOUTA bus
.ends kd_dac
