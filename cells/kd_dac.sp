* Kedrin 10-bit current-steering DAC
.subckt kd_dac vdda vssa vddd vssd clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 vref iouta ioutb

* clock, bias and sources
xclock clk cks cksb ckm ckmb ckl cklb vddd vssd kd_clkdrv
xref vdda vssa vref vrg vbp rep kd_refamp
xcascode vdda vssa vbp vbc kd_casbias
xarray vdda vrg vbp vbc rep c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 kd_array

* MSB slice
xmsb t0 t1 t2 t3 t4 t5 t6 cks cksb c0 c1 c2 c3 c4 c5 c6 iouta ioutb vddd vssd vdda kd_msb_slice

* middle and binary cells
xlow t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 ckm ckmb ckl cklb c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 iouta ioutb vddd vssd vdda kd_low_slice

.ends kd_dac
