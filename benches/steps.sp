Kedrin steps bench: one cell of each segment steps alone against a held mid-scale code

.include $ROOT/cells/kd_dac.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference through the bandgap's output resistance
vref vref_source 0 0.3
rref vref_source vref 1k

* clock, 200 MHz through 50 ohm; rising edges at 0, 5 ns, ..., falling at 2.5 ns, 7.5 ns, ...
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk_source clk 50

* Step one cell of each segment up and then down, each on its own 10 ns slot. Data move
* 0.5 ns after a rising clock edge, so a step is launched by the falling edge 2 ns later.
* The slot from the falling edge at 17.5 ns steps nothing and serves as the reference.
* It waits two slots because the slice's latches take their first write near 4 ns, and at
* the slow corners that 1.6 mA step still settles at 7.5 ns.
vdata0 data_source0 0 pulse(0 {vdd} 25.5n 80p 80p 9.92n 200n) $ MSB cell 0
rdata0 data_source0 t0 50
vdata7 data_source7 0 pulse(0 {vdd} 45.5n 80p 80p 9.92n 200n) $ middle cell 7
rdata7 data_source7 t7 50
vdata22 data_source22 0 pulse(0 {vdd} 65.5n 80p 80p 9.92n 200n) $ 4 LSB cell
rdata22 data_source22 t22 50
vdata24 data_source24 0 pulse(0 {vdd} 85.5n 80p 80p 9.92n 200n) $ 1 LSB cell
rdata24 data_source24 t24 50

* held code 450: MSB cells 1 to 3, middle cells 8 to 15 and the 2 LSB cell steered to iouta
vdata1 data_source1 0 {vdd}
rdata1 data_source1 t1 50
vdata2 data_source2 0 {vdd}
rdata2 data_source2 t2 50
vdata3 data_source3 0 {vdd}
rdata3 data_source3 t3 50
vdata4 data_source4 0 0
rdata4 data_source4 t4 50
vdata5 data_source5 0 0
rdata5 data_source5 t5 50
vdata6 data_source6 0 0
rdata6 data_source6 t6 50
vdata8 data_source8 0 {vdd}
rdata8 data_source8 t8 50
vdata9 data_source9 0 {vdd}
rdata9 data_source9 t9 50
vdata10 data_source10 0 {vdd}
rdata10 data_source10 t10 50
vdata11 data_source11 0 {vdd}
rdata11 data_source11 t11 50
vdata12 data_source12 0 {vdd}
rdata12 data_source12 t12 50
vdata13 data_source13 0 {vdd}
rdata13 data_source13 t13 50
vdata14 data_source14 0 {vdd}
rdata14 data_source14 t14 50
vdata15 data_source15 0 {vdd}
rdata15 data_source15 t15 50
vdata16 data_source16 0 0
rdata16 data_source16 t16 50
vdata17 data_source17 0 0
rdata17 data_source17 t17 50
vdata18 data_source18 0 0
rdata18 data_source18 t18 50
vdata19 data_source19 0 0
rdata19 data_source19 t19 50
vdata20 data_source20 0 0
rdata20 data_source20 t20 50
vdata21 data_source21 0 0
rdata21 data_source21 t21 50
vdata23 data_source23 0 {vdd}
rdata23 data_source23 t23 50

* DAC
xdac vdda 0 vddd 0 clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 vref iouta ioutb kd_dac

* loads, 100 ohm parallel 2 pF, each behind an ammeter
vmeter_a iouta load_a 0
rload_a load_a 0 100
cload_a load_a 0 2p
vmeter_b ioutb load_b 0
rload_b load_b 0 100
cload_b load_b 0 2p

* Start every middle and LSB latch in the state that its data leave, as in the skew bench:
* with the clock low the master holds d and the open slave passes it. The low slice is
* extracted inside kd_dac, where signoff flattens no node name, so the names are written
* flat (xl7_m) and the deck runs on the extracted slice only. The MSB slice's latches are
* left to their first write, several cycles before the first step.
.ic v(xdac.xlow.xl7_m)=0 v(xdac.xlow.xl7_mb)={vdd} v(xdac.xlow.xl7_qa)={vdd} v(xdac.xlow.xl7_qb)=0
+ v(xdac.xlow.xl8_m)={vdd} v(xdac.xlow.xl8_mb)=0 v(xdac.xlow.xl8_qa)=0 v(xdac.xlow.xl8_qb)={vdd}
+ v(xdac.xlow.xl9_m)={vdd} v(xdac.xlow.xl9_mb)=0 v(xdac.xlow.xl9_qa)=0 v(xdac.xlow.xl9_qb)={vdd}
+ v(xdac.xlow.xl10_m)={vdd} v(xdac.xlow.xl10_mb)=0 v(xdac.xlow.xl10_qa)=0 v(xdac.xlow.xl10_qb)={vdd}
+ v(xdac.xlow.xl11_m)={vdd} v(xdac.xlow.xl11_mb)=0 v(xdac.xlow.xl11_qa)=0 v(xdac.xlow.xl11_qb)={vdd}
+ v(xdac.xlow.xl12_m)={vdd} v(xdac.xlow.xl12_mb)=0 v(xdac.xlow.xl12_qa)=0 v(xdac.xlow.xl12_qb)={vdd}
+ v(xdac.xlow.xl13_m)={vdd} v(xdac.xlow.xl13_mb)=0 v(xdac.xlow.xl13_qa)=0 v(xdac.xlow.xl13_qb)={vdd}
+ v(xdac.xlow.xl14_m)={vdd} v(xdac.xlow.xl14_mb)=0 v(xdac.xlow.xl14_qa)=0 v(xdac.xlow.xl14_qb)={vdd}
+ v(xdac.xlow.xl15_m)={vdd} v(xdac.xlow.xl15_mb)=0 v(xdac.xlow.xl15_qa)=0 v(xdac.xlow.xl15_qb)={vdd}
+ v(xdac.xlow.xl16_m)=0 v(xdac.xlow.xl16_mb)={vdd} v(xdac.xlow.xl16_qa)={vdd} v(xdac.xlow.xl16_qb)=0
+ v(xdac.xlow.xl17_m)=0 v(xdac.xlow.xl17_mb)={vdd} v(xdac.xlow.xl17_qa)={vdd} v(xdac.xlow.xl17_qb)=0
+ v(xdac.xlow.xl18_m)=0 v(xdac.xlow.xl18_mb)={vdd} v(xdac.xlow.xl18_qa)={vdd} v(xdac.xlow.xl18_qb)=0
+ v(xdac.xlow.xl19_m)=0 v(xdac.xlow.xl19_mb)={vdd} v(xdac.xlow.xl19_qa)={vdd} v(xdac.xlow.xl19_qb)=0
+ v(xdac.xlow.xl20_m)=0 v(xdac.xlow.xl20_mb)={vdd} v(xdac.xlow.xl20_qa)={vdd} v(xdac.xlow.xl20_qb)=0
+ v(xdac.xlow.xl21_m)=0 v(xdac.xlow.xl21_mb)={vdd} v(xdac.xlow.xl21_qa)={vdd} v(xdac.xlow.xl21_qb)=0
+ v(xdac.xlow.xl22_m)=0 v(xdac.xlow.xl22_mb)={vdd} v(xdac.xlow.xl22_qa)={vdd} v(xdac.xlow.xl22_qb)=0
+ v(xdac.xlow.xl23_m)={vdd} v(xdac.xlow.xl23_mb)=0 v(xdac.xlow.xl23_qa)=0 v(xdac.xlow.xl23_qb)={vdd}
+ v(xdac.xlow.xl24_m)=0 v(xdac.xlow.xl24_mb)={vdd} v(xdac.xlow.xl24_qa)={vdd} v(xdac.xlow.xl24_qb)=0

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

* Solve with KLU at reltol 1e-3, as the sine bench does. At the sign-off reltol of 1e-4
* the tt run took twice as long and its lags differed by up to 11 ps.
.option klu reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save i(vmeter_a) i(vmeter_b) v(clk) v(vddd)
+ v(xdac.xmsb.ga0) v(xdac.xmsb.gb0) v(xdac.xlow.ga7) v(xdac.xlow.gb7) v(xdac.xlow.ga22) v(xdac.xlow.gb22) v(xdac.xlow.ga24) v(xdac.xlow.gb24)
+ v(xdac.c0) v(xdac.c7) v(xdac.c22) v(xdac.c24) v(xdac.cksb) v(xdac.ckmb) v(xdac.cklb)
tran 10p 107.5n 0 50p
rusage all

* output currents, and the clock that launches each step
wrdata steps_out.dat i(vmeter_a) i(vmeter_b) v(clk) v(vddd)

* switch gates and common nodes of the stepped cells, and the ckb branches
wrdata steps_nodes.dat v(xdac.xmsb.ga0) v(xdac.xmsb.gb0) v(xdac.xlow.ga7) v(xdac.xlow.gb7) v(xdac.xlow.ga22) v(xdac.xlow.gb22)
+ v(xdac.xlow.ga24) v(xdac.xlow.gb24) v(xdac.c0) v(xdac.c7) v(xdac.c22) v(xdac.c24) v(xdac.cksb) v(xdac.ckmb) v(xdac.cklb)
echo "steps run written"
.endc

.end
