Kedrin clock driver bench: the three branches into the latches of the whole DAC, data held

.include $ROOT/cells/kd_dac.sp
.include $ROOT/cells/kd_array.sp
.include $ROOT/cells/kd_refamp.sp
.include $ROOT/cells/kd_casbias.sp
.include $ROOT/cells/kd_msb_slice.sp
.include $ROOT/cells/kd_lds.sp
.include $ROOT/cells/kd_low_slice.sp
.include $ROOT/cells/kd_lds_light.sp
.include $ROOT/cells/kd_sw_msb.sp
.include $ROOT/cells/kd_sw_mid.sp
.include $ROOT/cells/kd_sw_lsb.sp
.include $ROOT/cells/kd_sw_lsb2.sp
.include $ROOT/cells/kd_sw_lsb1.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference through the bandgap's output resistance
vref vref_source 0 0.3
rref vref_source vref 1k

* clock, 200 MHz through 50 ohm; rising edges at 0, 5 ns, ..., falling at 2.5 ns, 7.5 ns, ...
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk_source clk 50

* held code 450: MSB cells 1 to 3, middle cells 8 to 15 and the 2 LSB cell steered to iouta
vt0 t0 0 0
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 {vdd}
vt9 t9 0 {vdd}
vt10 t10 0 {vdd}
vt11 t11 0 {vdd}
vt12 t12 0 {vdd}
vt13 t13 0 {vdd}
vt14 t14 0 {vdd}
vt15 t15 0 {vdd}
vt16 t16 0 0
vt17 t17 0 0
vt18 t18 0 0
vt19 t19 0 0
vt20 t20 0 0
vt21 t21 0 0
vt22 t22 0 0
vt23 t23 0 {vdd}
vt24 t24 0 0

* DAC
xdac vdda 0 vddd 0 clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 vref iouta ioutb kd_dac

* loads, 100 ohm parallel 2 pF
rload_a iouta 0 100
cload_a iouta 0 2p
rload_b ioutb 0 100
cload_b ioutb 0 2p

* Start every latch in the state that its held data leave, as in the skew bench
.ic v(xdac.xmsb.xl0.m)=0 v(xdac.xmsb.xl0.mb)={vdd} v(xdac.xmsb.xl0.qa)={vdd} v(xdac.xmsb.xl0.qb)=0
+ v(xdac.xmsb.xl1.m)={vdd} v(xdac.xmsb.xl1.mb)=0 v(xdac.xmsb.xl1.qa)=0 v(xdac.xmsb.xl1.qb)={vdd}
+ v(xdac.xmsb.xl2.m)={vdd} v(xdac.xmsb.xl2.mb)=0 v(xdac.xmsb.xl2.qa)=0 v(xdac.xmsb.xl2.qb)={vdd}
+ v(xdac.xmsb.xl3.m)={vdd} v(xdac.xmsb.xl3.mb)=0 v(xdac.xmsb.xl3.qa)=0 v(xdac.xmsb.xl3.qb)={vdd}
+ v(xdac.xmsb.xl4.m)=0 v(xdac.xmsb.xl4.mb)={vdd} v(xdac.xmsb.xl4.qa)={vdd} v(xdac.xmsb.xl4.qb)=0
+ v(xdac.xmsb.xl5.m)=0 v(xdac.xmsb.xl5.mb)={vdd} v(xdac.xmsb.xl5.qa)={vdd} v(xdac.xmsb.xl5.qb)=0
+ v(xdac.xmsb.xl6.m)=0 v(xdac.xmsb.xl6.mb)={vdd} v(xdac.xmsb.xl6.qa)={vdd} v(xdac.xmsb.xl6.qb)=0
+ v(xdac.xlow.xl7.m)=0 v(xdac.xlow.xl7.mb)={vdd} v(xdac.xlow.xl7.qa)={vdd} v(xdac.xlow.xl7.qb)=0
+ v(xdac.xlow.xl8.m)={vdd} v(xdac.xlow.xl8.mb)=0 v(xdac.xlow.xl8.qa)=0 v(xdac.xlow.xl8.qb)={vdd}
+ v(xdac.xlow.xl9.m)={vdd} v(xdac.xlow.xl9.mb)=0 v(xdac.xlow.xl9.qa)=0 v(xdac.xlow.xl9.qb)={vdd}
+ v(xdac.xlow.xl10.m)={vdd} v(xdac.xlow.xl10.mb)=0 v(xdac.xlow.xl10.qa)=0 v(xdac.xlow.xl10.qb)={vdd}
+ v(xdac.xlow.xl11.m)={vdd} v(xdac.xlow.xl11.mb)=0 v(xdac.xlow.xl11.qa)=0 v(xdac.xlow.xl11.qb)={vdd}
+ v(xdac.xlow.xl12.m)={vdd} v(xdac.xlow.xl12.mb)=0 v(xdac.xlow.xl12.qa)=0 v(xdac.xlow.xl12.qb)={vdd}
+ v(xdac.xlow.xl13.m)={vdd} v(xdac.xlow.xl13.mb)=0 v(xdac.xlow.xl13.qa)=0 v(xdac.xlow.xl13.qb)={vdd}
+ v(xdac.xlow.xl14.m)={vdd} v(xdac.xlow.xl14.mb)=0 v(xdac.xlow.xl14.qa)=0 v(xdac.xlow.xl14.qb)={vdd}
+ v(xdac.xlow.xl15.m)={vdd} v(xdac.xlow.xl15.mb)=0 v(xdac.xlow.xl15.qa)=0 v(xdac.xlow.xl15.qb)={vdd}
+ v(xdac.xlow.xl16.m)=0 v(xdac.xlow.xl16.mb)={vdd} v(xdac.xlow.xl16.qa)={vdd} v(xdac.xlow.xl16.qb)=0
+ v(xdac.xlow.xl17.m)=0 v(xdac.xlow.xl17.mb)={vdd} v(xdac.xlow.xl17.qa)={vdd} v(xdac.xlow.xl17.qb)=0
+ v(xdac.xlow.xl18.m)=0 v(xdac.xlow.xl18.mb)={vdd} v(xdac.xlow.xl18.qa)={vdd} v(xdac.xlow.xl18.qb)=0
+ v(xdac.xlow.xl19.m)=0 v(xdac.xlow.xl19.mb)={vdd} v(xdac.xlow.xl19.qa)={vdd} v(xdac.xlow.xl19.qb)=0
+ v(xdac.xlow.xl20.m)=0 v(xdac.xlow.xl20.mb)={vdd} v(xdac.xlow.xl20.qa)={vdd} v(xdac.xlow.xl20.qb)=0
+ v(xdac.xlow.xl21.m)=0 v(xdac.xlow.xl21.mb)={vdd} v(xdac.xlow.xl21.qa)={vdd} v(xdac.xlow.xl21.qb)=0
+ v(xdac.xlow.xl22.m)=0 v(xdac.xlow.xl22.mb)={vdd} v(xdac.xlow.xl22.qa)={vdd} v(xdac.xlow.xl22.qb)=0
+ v(xdac.xlow.xl23.m)={vdd} v(xdac.xlow.xl23.mb)=0 v(xdac.xlow.xl23.qa)=0 v(xdac.xlow.xl23.qb)={vdd}
+ v(xdac.xlow.xl24.m)=0 v(xdac.xlow.xl24.mb)={vdd} v(xdac.xlow.xl24.qa)={vdd} v(xdac.xlow.xl24.qb)=0

* Guess the clock driver at rest and the bias, so that Newton reaches the operating point
* without stepping
.nodeset v(xdac.xclock.clkn)={vdd} v(xdac.xclock.clkt)=0 v(xdac.xclock.clkb)={vdd} v(xdac.xclock.nk1)={vdd}
+ v(xdac.xclock.ck0)=0 v(xdac.xclock.ckbd)={vdd} v(xdac.xclock.nb1)={vdd} v(xdac.xclock.ckb0)={vdd}
+ v(xdac.xclock.ckd)=0 v(xdac.xclock.dk1)={vdd} v(xdac.xclock.db1)=0 v(xdac.xclock.sk1)={vdd}
+ v(xdac.xclock.sb1)=0 v(xdac.xclock.mk1)={vdd} v(xdac.xclock.mb1)=0 v(xdac.xclock.lk1)={vdd}
+ v(xdac.xclock.lb1)=0 v(xdac.cks)=0 v(xdac.cksb)={vdd} v(xdac.ckm)=0 v(xdac.ckmb)={vdd}
+ v(xdac.ckl)=0 v(xdac.cklb)={vdd}
.nodeset v(xdac.vrg)={vdd-0.54} v(xdac.vbp)={vdd-0.54} v(xdac.vbc)={vdd-0.72} v(xdac.rep)=0.3
+ v(xdac.xref.o1)=0.4 v(xdac.xref.d1)=0.42 v(xdac.xref.nb)=0.43 v(xdac.xref.pb)={vdd-0.48}
+ v(xdac.xref.tail)={vdd-0.25} v(xdac.xcascode.nr)=0.33 v(xdac.xcascode.ns)={vdd-0.22}
+ v(iouta)=0.1 v(ioutb)=0.1
+ v(xdac.c0)=0.62 v(xdac.c1)=0.62 v(xdac.c2)=0.62 v(xdac.c3)=0.62 v(xdac.c4)=0.62 v(xdac.c5)=0.62 v(xdac.c6)=0.62
+ v(xdac.c7)=0.62 v(xdac.c8)=0.62 v(xdac.c9)=0.62 v(xdac.c10)=0.62 v(xdac.c11)=0.62 v(xdac.c12)=0.62 v(xdac.c13)=0.62
+ v(xdac.c14)=0.62 v(xdac.c15)=0.62 v(xdac.c16)=0.62 v(xdac.c17)=0.62 v(xdac.c18)=0.62 v(xdac.c19)=0.62 v(xdac.c20)=0.62
+ v(xdac.c21)=0.62 v(xdac.c22)=0.62 v(xdac.c23)=0.62 v(xdac.c24)=0.62

* The step is held at 5 ps so that the branch crossings, a few ps apart, are not set by
* where the solver happened to place its points.
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vddd) v(xdac.cks) v(xdac.cksb) v(xdac.ckm) v(xdac.ckmb) v(xdac.ckl) v(xdac.cklb)
tran 5p 16n 0 5p
rusage all
wrdata clkdrv_branches.dat v(clk) v(vddd) v(xdac.cks) v(xdac.cksb) v(xdac.ckm) v(xdac.ckmb) v(xdac.ckl) v(xdac.cklb)
echo "clkdrv run written"
.endc

.end
