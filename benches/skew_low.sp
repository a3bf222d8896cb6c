* Skew bench: low slice with clock driver, array and bias, every cell toggling

* blocks around the slice
.include $ROOT/cells/kd_clkdrv.sp
.include $ROOT/cells/kd_array.sp
.include $ROOT/cells/kd_refamp.sp
.include $ROOT/cells/kd_casbias.sp

* supplies
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}

* reference through the bandgap's output resistance
vref vref_source 0 0.3
rref vref_source vref 1k

* clock, 200 MHz through 50 ohm; rising edges at 0, 5 ns, ...
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk_source clk 50

* Toggle every cell each cycle, 0.5 ns after the rising clock edge. Odd cells run in
* antiphase, so both data edges occur at every write.
vdata7 data_source7 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata7 data_source7 d7 50
vdata8 data_source8 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata8 data_source8 d8 50
vdata9 data_source9 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata9 data_source9 d9 50
vdata10 data_source10 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata10 data_source10 d10 50
vdata11 data_source11 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata11 data_source11 d11 50
vdata12 data_source12 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata12 data_source12 d12 50
vdata13 data_source13 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata13 data_source13 d13 50
vdata14 data_source14 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata14 data_source14 d14 50
vdata15 data_source15 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata15 data_source15 d15 50
vdata16 data_source16 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata16 data_source16 d16 50
vdata17 data_source17 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata17 data_source17 d17 50
vdata18 data_source18 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata18 data_source18 d18 50
vdata19 data_source19 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata19 data_source19 d19 50
vdata20 data_source20 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata20 data_source20 d20 50
vdata21 data_source21 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata21 data_source21 d21 50
vdata22 data_source22 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata22 data_source22 d22 50
vdata23 data_source23 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata23 data_source23 d23 50
vdata24 data_source24 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata24 data_source24 d24 50

* clock driver
xclock clk cks cksb ckm ckmb ckl cklb vddd 0 kd_clkdrv

* Load the slice branch with the gates that the seven MSB cells hang on it: per cell
* the local slave clock inverter on ckb, and the local clock inverter and master gates on ck.
xpin_cksb_n 0 cksb 0 0 sg13_lv_nmos w=6.3u l=0.13u ng=7 $ slave clock inverters of 7 cells
xpin_cksb_p vddd cksb vddd vddd sg13_lv_pmos w=12.6u l=0.13u ng=7
xpin_cks_n 0 cks 0 0 sg13_lv_nmos w=6.44u l=0.13u ng=7 $ master clock gates of 7 cells
xpin_cks_p vddd cks vddd vddd sg13_lv_pmos w=7.98u l=0.13u ng=7

* bias and sources
xref vdda 0 vref vrg vbp rep kd_refamp
xcascode vdda 0 vbp vbc kd_casbias
* The MSB cells stay steered: odd cells to outa, even cells to outb.
xarray vdda vrg vbp vbc rep outb outa outb outa outb outa outb c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 kd_array

* low slice
xslice d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 ckm ckmb ckl cklb c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 outa outb vddd 0 vdda kd_low_slice

* outputs
routa outa 0 100
couta outa 0 2p
routb outb 0 100
coutb outb 0 2p

* Start every latch in the state that its data leave: with the clock low, the master holds
* d and the open slave passes it. The master loop is bistable, so its state is set here
* rather than left to gmin or source stepping, which can leave it metastable.
.ic v(xslice.xl7.m)={vdd} v(xslice.xl7.mb)=0 v(xslice.xl7.qa)=0 v(xslice.xl7.qb)={vdd}
+ v(xslice.xl8.m)=0 v(xslice.xl8.mb)={vdd} v(xslice.xl8.qa)={vdd} v(xslice.xl8.qb)=0
+ v(xslice.xl9.m)={vdd} v(xslice.xl9.mb)=0 v(xslice.xl9.qa)=0 v(xslice.xl9.qb)={vdd}
+ v(xslice.xl10.m)=0 v(xslice.xl10.mb)={vdd} v(xslice.xl10.qa)={vdd} v(xslice.xl10.qb)=0
+ v(xslice.xl11.m)={vdd} v(xslice.xl11.mb)=0 v(xslice.xl11.qa)=0 v(xslice.xl11.qb)={vdd}
+ v(xslice.xl12.m)=0 v(xslice.xl12.mb)={vdd} v(xslice.xl12.qa)={vdd} v(xslice.xl12.qb)=0
+ v(xslice.xl13.m)={vdd} v(xslice.xl13.mb)=0 v(xslice.xl13.qa)=0 v(xslice.xl13.qb)={vdd}
+ v(xslice.xl14.m)=0 v(xslice.xl14.mb)={vdd} v(xslice.xl14.qa)={vdd} v(xslice.xl14.qb)=0
+ v(xslice.xl15.m)={vdd} v(xslice.xl15.mb)=0 v(xslice.xl15.qa)=0 v(xslice.xl15.qb)={vdd}
+ v(xslice.xl16.m)=0 v(xslice.xl16.mb)={vdd} v(xslice.xl16.qa)={vdd} v(xslice.xl16.qb)=0
+ v(xslice.xl17.m)={vdd} v(xslice.xl17.mb)=0 v(xslice.xl17.qa)=0 v(xslice.xl17.qb)={vdd}
+ v(xslice.xl18.m)=0 v(xslice.xl18.mb)={vdd} v(xslice.xl18.qa)={vdd} v(xslice.xl18.qb)=0
+ v(xslice.xl19.m)={vdd} v(xslice.xl19.mb)=0 v(xslice.xl19.qa)=0 v(xslice.xl19.qb)={vdd}
+ v(xslice.xl20.m)=0 v(xslice.xl20.mb)={vdd} v(xslice.xl20.qa)={vdd} v(xslice.xl20.qb)=0
+ v(xslice.xl21.m)={vdd} v(xslice.xl21.mb)=0 v(xslice.xl21.qa)=0 v(xslice.xl21.qb)={vdd}
+ v(xslice.xl22.m)=0 v(xslice.xl22.mb)={vdd} v(xslice.xl22.qa)={vdd} v(xslice.xl22.qb)=0
+ v(xslice.xl23.m)={vdd} v(xslice.xl23.mb)=0 v(xslice.xl23.qa)=0 v(xslice.xl23.qb)={vdd}
+ v(xslice.xl24.m)=0 v(xslice.xl24.mb)={vdd} v(xslice.xl24.qa)={vdd} v(xslice.xl24.qb)=0

* Guess the rest of every cell from that state: clocks at rest, true and complement, and
* the buffers that follow the latch nodes
.nodeset v(xslice.xl7.ckn)={vdd} v(xslice.xl7.ckbn)=0 v(xslice.xl7.ckbd)={vdd} v(xslice.xl7.mf)={vdd} v(xslice.xl7.xa)=0 v(xslice.xl7.xb)={vdd}
+ v(xslice.xl7.a1)=0 v(xslice.xl7.a2)={vdd} v(xslice.xl7.a3)=0 v(xslice.xl7.a4)={vdd} v(xslice.ga7)=0 v(xslice.xl7.b1)={vdd} v(xslice.xl7.b2)=0 v(xslice.xl7.b3)={vdd} v(xslice.xl7.b4)=0 v(xslice.gb7)={vdd}
+ v(xslice.xl8.ckn)={vdd} v(xslice.xl8.ckbn)=0 v(xslice.xl8.ckbd)={vdd} v(xslice.xl8.mf)=0 v(xslice.xl8.xa)={vdd} v(xslice.xl8.xb)=0
+ v(xslice.xl8.a1)={vdd} v(xslice.xl8.a2)=0 v(xslice.xl8.a3)={vdd} v(xslice.xl8.a4)=0 v(xslice.ga8)={vdd} v(xslice.xl8.b1)=0 v(xslice.xl8.b2)={vdd} v(xslice.xl8.b3)=0 v(xslice.xl8.b4)={vdd} v(xslice.gb8)=0
+ v(xslice.xl9.ckn)={vdd} v(xslice.xl9.ckbn)=0 v(xslice.xl9.ckbd)={vdd} v(xslice.xl9.mf)={vdd} v(xslice.xl9.xa)=0 v(xslice.xl9.xb)={vdd}
+ v(xslice.xl9.a1)=0 v(xslice.xl9.a2)={vdd} v(xslice.xl9.a3)=0 v(xslice.xl9.a4)={vdd} v(xslice.ga9)=0 v(xslice.xl9.b1)={vdd} v(xslice.xl9.b2)=0 v(xslice.xl9.b3)={vdd} v(xslice.xl9.b4)=0 v(xslice.gb9)={vdd}
+ v(xslice.xl10.ckn)={vdd} v(xslice.xl10.ckbn)=0 v(xslice.xl10.ckbd)={vdd} v(xslice.xl10.mf)=0 v(xslice.xl10.xa)={vdd} v(xslice.xl10.xb)=0
+ v(xslice.xl10.a1)={vdd} v(xslice.xl10.a2)=0 v(xslice.xl10.a3)={vdd} v(xslice.xl10.a4)=0 v(xslice.ga10)={vdd} v(xslice.xl10.b1)=0 v(xslice.xl10.b2)={vdd} v(xslice.xl10.b3)=0 v(xslice.xl10.b4)={vdd} v(xslice.gb10)=0
+ v(xslice.xl11.ckn)={vdd} v(xslice.xl11.ckbn)=0 v(xslice.xl11.ckbd)={vdd} v(xslice.xl11.mf)={vdd} v(xslice.xl11.xa)=0 v(xslice.xl11.xb)={vdd}
+ v(xslice.xl11.a1)=0 v(xslice.xl11.a2)={vdd} v(xslice.xl11.a3)=0 v(xslice.xl11.a4)={vdd} v(xslice.ga11)=0 v(xslice.xl11.b1)={vdd} v(xslice.xl11.b2)=0 v(xslice.xl11.b3)={vdd} v(xslice.xl11.b4)=0 v(xslice.gb11)={vdd}
+ v(xslice.xl12.ckn)={vdd} v(xslice.xl12.ckbn)=0 v(xslice.xl12.ckbd)={vdd} v(xslice.xl12.mf)=0 v(xslice.xl12.xa)={vdd} v(xslice.xl12.xb)=0
+ v(xslice.xl12.a1)={vdd} v(xslice.xl12.a2)=0 v(xslice.xl12.a3)={vdd} v(xslice.xl12.a4)=0 v(xslice.ga12)={vdd} v(xslice.xl12.b1)=0 v(xslice.xl12.b2)={vdd} v(xslice.xl12.b3)=0 v(xslice.xl12.b4)={vdd} v(xslice.gb12)=0
+ v(xslice.xl13.ckn)={vdd} v(xslice.xl13.ckbn)=0 v(xslice.xl13.ckbd)={vdd} v(xslice.xl13.mf)={vdd} v(xslice.xl13.xa)=0 v(xslice.xl13.xb)={vdd}
+ v(xslice.xl13.a1)=0 v(xslice.xl13.a2)={vdd} v(xslice.xl13.a3)=0 v(xslice.xl13.a4)={vdd} v(xslice.ga13)=0 v(xslice.xl13.b1)={vdd} v(xslice.xl13.b2)=0 v(xslice.xl13.b3)={vdd} v(xslice.xl13.b4)=0 v(xslice.gb13)={vdd}
+ v(xslice.xl14.ckn)={vdd} v(xslice.xl14.ckbn)=0 v(xslice.xl14.ckbd)={vdd} v(xslice.xl14.mf)=0 v(xslice.xl14.xa)={vdd} v(xslice.xl14.xb)=0
+ v(xslice.xl14.a1)={vdd} v(xslice.xl14.a2)=0 v(xslice.xl14.a3)={vdd} v(xslice.xl14.a4)=0 v(xslice.ga14)={vdd} v(xslice.xl14.b1)=0 v(xslice.xl14.b2)={vdd} v(xslice.xl14.b3)=0 v(xslice.xl14.b4)={vdd} v(xslice.gb14)=0
+ v(xslice.xl15.ckn)={vdd} v(xslice.xl15.ckbn)=0 v(xslice.xl15.ckbd)={vdd} v(xslice.xl15.mf)={vdd} v(xslice.xl15.xa)=0 v(xslice.xl15.xb)={vdd}
+ v(xslice.xl15.a1)=0 v(xslice.xl15.a2)={vdd} v(xslice.xl15.a3)=0 v(xslice.xl15.a4)={vdd} v(xslice.ga15)=0 v(xslice.xl15.b1)={vdd} v(xslice.xl15.b2)=0 v(xslice.xl15.b3)={vdd} v(xslice.xl15.b4)=0 v(xslice.gb15)={vdd}
+ v(xslice.xl16.ckn)={vdd} v(xslice.xl16.ckbn)=0 v(xslice.xl16.ckbd)={vdd} v(xslice.xl16.mf)=0 v(xslice.xl16.xa)={vdd} v(xslice.xl16.xb)=0
+ v(xslice.xl16.a1)={vdd} v(xslice.xl16.a2)=0 v(xslice.xl16.a3)={vdd} v(xslice.xl16.a4)=0 v(xslice.ga16)={vdd} v(xslice.xl16.b1)=0 v(xslice.xl16.b2)={vdd} v(xslice.xl16.b3)=0 v(xslice.xl16.b4)={vdd} v(xslice.gb16)=0
+ v(xslice.xl17.ckn)={vdd} v(xslice.xl17.ckbn)=0 v(xslice.xl17.ckbd)={vdd} v(xslice.xl17.mf)={vdd} v(xslice.xl17.xa)=0 v(xslice.xl17.xb)={vdd}
+ v(xslice.xl17.a1)=0 v(xslice.xl17.a2)={vdd} v(xslice.xl17.a3)=0 v(xslice.xl17.a4)={vdd} v(xslice.ga17)=0 v(xslice.xl17.b1)={vdd} v(xslice.xl17.b2)=0 v(xslice.xl17.b3)={vdd} v(xslice.xl17.b4)=0 v(xslice.gb17)={vdd}
+ v(xslice.xl18.ckn)={vdd} v(xslice.xl18.ckbn)=0 v(xslice.xl18.ckbd)={vdd} v(xslice.xl18.mf)=0 v(xslice.xl18.xa)={vdd} v(xslice.xl18.xb)=0
+ v(xslice.xl18.a1)={vdd} v(xslice.xl18.a2)=0 v(xslice.xl18.a3)={vdd} v(xslice.xl18.a4)=0 v(xslice.ga18)={vdd} v(xslice.xl18.b1)=0 v(xslice.xl18.b2)={vdd} v(xslice.xl18.b3)=0 v(xslice.xl18.b4)={vdd} v(xslice.gb18)=0
+ v(xslice.xl19.ckn)={vdd} v(xslice.xl19.ckbn)=0 v(xslice.xl19.ckbd)={vdd} v(xslice.xl19.mf)={vdd} v(xslice.xl19.xa)=0 v(xslice.xl19.xb)={vdd}
+ v(xslice.xl19.a1)=0 v(xslice.xl19.a2)={vdd} v(xslice.xl19.a3)=0 v(xslice.xl19.a4)={vdd} v(xslice.ga19)=0 v(xslice.xl19.b1)={vdd} v(xslice.xl19.b2)=0 v(xslice.xl19.b3)={vdd} v(xslice.xl19.b4)=0 v(xslice.gb19)={vdd}
+ v(xslice.xl20.ckn)={vdd} v(xslice.xl20.ckbn)=0 v(xslice.xl20.ckbd)={vdd} v(xslice.xl20.mf)=0 v(xslice.xl20.xa)={vdd} v(xslice.xl20.xb)=0
+ v(xslice.xl20.a1)={vdd} v(xslice.xl20.a2)=0 v(xslice.xl20.a3)={vdd} v(xslice.xl20.a4)=0 v(xslice.ga20)={vdd} v(xslice.xl20.b1)=0 v(xslice.xl20.b2)={vdd} v(xslice.xl20.b3)=0 v(xslice.xl20.b4)={vdd} v(xslice.gb20)=0
+ v(xslice.xl21.ckn)={vdd} v(xslice.xl21.ckbn)=0 v(xslice.xl21.ckbd)={vdd} v(xslice.xl21.mf)={vdd} v(xslice.xl21.xa)=0 v(xslice.xl21.xb)={vdd}
+ v(xslice.xl21.a1)=0 v(xslice.xl21.a2)={vdd} v(xslice.xl21.a3)=0 v(xslice.xl21.a4)={vdd} v(xslice.ga21)=0 v(xslice.xl21.b1)={vdd} v(xslice.xl21.b2)=0 v(xslice.xl21.b3)={vdd} v(xslice.xl21.b4)=0 v(xslice.gb21)={vdd}
+ v(xslice.xl22.ckn)={vdd} v(xslice.xl22.ckbn)=0 v(xslice.xl22.ckbd)={vdd} v(xslice.xl22.mf)=0 v(xslice.xl22.xa)={vdd} v(xslice.xl22.xb)=0
+ v(xslice.xl22.a1)={vdd} v(xslice.xl22.a2)=0 v(xslice.xl22.a3)={vdd} v(xslice.xl22.a4)=0 v(xslice.ga22)={vdd} v(xslice.xl22.b1)=0 v(xslice.xl22.b2)={vdd} v(xslice.xl22.b3)=0 v(xslice.xl22.b4)={vdd} v(xslice.gb22)=0
+ v(xslice.xl23.ckn)={vdd} v(xslice.xl23.ckbn)=0 v(xslice.xl23.ckbd)={vdd} v(xslice.xl23.mf)={vdd} v(xslice.xl23.xa)=0 v(xslice.xl23.xb)={vdd}
+ v(xslice.xl23.a1)=0 v(xslice.xl23.a2)={vdd} v(xslice.xl23.a3)=0 v(xslice.xl23.a4)={vdd} v(xslice.ga23)=0 v(xslice.xl23.b1)={vdd} v(xslice.xl23.b2)=0 v(xslice.xl23.b3)={vdd} v(xslice.xl23.b4)=0 v(xslice.gb23)={vdd}
+ v(xslice.xl24.ckn)={vdd} v(xslice.xl24.ckbn)=0 v(xslice.xl24.ckbd)={vdd} v(xslice.xl24.mf)=0 v(xslice.xl24.xa)={vdd} v(xslice.xl24.xb)=0
+ v(xslice.xl24.a1)={vdd} v(xslice.xl24.a2)=0 v(xslice.xl24.a3)={vdd} v(xslice.xl24.a4)=0 v(xslice.ga24)={vdd} v(xslice.xl24.b1)=0 v(xslice.xl24.b2)={vdd} v(xslice.xl24.b3)=0 v(xslice.xl24.b4)={vdd} v(xslice.gb24)=0

* Guess the clock driver at rest and the bias, so that Newton reaches the operating point
* without stepping
.nodeset v(xclock.clkn)={vdd} v(xclock.clkt)=0 v(xclock.clkb)={vdd} v(xclock.nk1)={vdd}
+ v(xclock.ck0)=0 v(xclock.ckbd)={vdd} v(xclock.nb1)={vdd} v(xclock.ckb0)={vdd} v(xclock.ckd)=0
+ v(xclock.dk1)={vdd} v(xclock.db1)=0 v(xclock.sk1)={vdd} v(xclock.sb1)=0 v(xclock.mk1)={vdd}
+ v(xclock.mb1)=0 v(xclock.lk1)={vdd} v(xclock.lb1)=0 v(cks)=0 v(cksb)={vdd} v(ckm)=0
+ v(ckmb)={vdd} v(ckl)=0 v(cklb)={vdd}
.nodeset v(vrg)={vdd-0.54} v(vbp)={vdd-0.54} v(vbc)={vdd-0.72} v(rep)=0.3
+ v(c7)=0.62 v(c8)=0.62 v(c9)=0.62 v(c10)=0.62 v(c11)=0.62 v(c12)=0.62 v(c13)=0.62 v(c14)=0.62 v(c15)=0.62
+ v(c16)=0.62 v(c17)=0.62 v(c18)=0.62 v(c19)=0.62 v(c20)=0.62 v(c21)=0.62 v(c22)=0.62 v(c23)=0.62 v(c24)=0.62
+ v(outa)=0.1 v(outb)=0.1 v(xref.o1)=0.4 v(xref.d1)=0.42 v(xref.nb)=0.43 v(xref.pb)={vdd-0.48}
+ v(xref.tail)={vdd-0.25} v(xcascode.nr)=0.33 v(xcascode.ns)={vdd-0.22}

.control
set wr_singlescale
set wr_vecnames
tran 20p 31n
wrdata skew_gates.dat v(xslice.ga7) v(xslice.gb7) v(xslice.ga8) v(xslice.gb8) v(xslice.ga9) v(xslice.gb9) v(xslice.ga10) v(xslice.gb10) v(xslice.ga11) v(xslice.gb11) v(xslice.ga12) v(xslice.gb12) v(xslice.ga13) v(xslice.gb13) v(xslice.ga14) v(xslice.gb14) v(xslice.ga15) v(xslice.gb15) v(xslice.ga16) v(xslice.gb16) v(xslice.ga17) v(xslice.gb17) v(xslice.ga18) v(xslice.gb18) v(xslice.ga19) v(xslice.gb19) v(xslice.ga20) v(xslice.gb20) v(xslice.ga21) v(xslice.gb21) v(xslice.ga22) v(xslice.gb22) v(xslice.ga23) v(xslice.gb23) v(xslice.ga24) v(xslice.gb24)
wrdata skew_nodes.dat v(clk) v(cksb) v(ckmb) v(cklb) v(vddd) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23) v(c24)
.endc
.end
