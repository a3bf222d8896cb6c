* Skew bench: MSB slice with clock driver, array and bias, every cell toggling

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
* antiphase, so the output moves by one cell and both data edges occur at every write.
vdata0 data_source0 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata0 data_source0 d0 50
vdata1 data_source1 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata1 data_source1 d1 50
vdata2 data_source2 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata2 data_source2 d2 50
vdata3 data_source3 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata3 data_source3 d3 50
vdata4 data_source4 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata4 data_source4 d4 50
vdata5 data_source5 0 pulse({vdd} 0 0.5n 80p 80p 4.92n 10n)
rdata5 data_source5 d5 50
vdata6 data_source6 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata6 data_source6 d6 50

* clock driver
xclock clk cks cksb ckm ckmb ckl cklb vddd 0 kd_clkdrv

* Load the middle and LSB branches with the gates that their cells hang on them: per cell
* the local slave clock inverter on ckb, and the local clock inverter and master gates on ck.
xpin_ckmb_n 0 ckmb 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 $ slave clock inverters of 15 cells
xpin_ckmb_p vddd ckmb vddd vddd sg13_lv_pmos w=18u l=0.13u ng=15
xpin_ckm_n 0 ckm 0 0 sg13_lv_nmos w=13.8u l=0.13u ng=15 $ master clock gates of 15 cells
xpin_ckm_p vddd ckm vddd vddd sg13_lv_pmos w=17.1u l=0.13u ng=15
xpin_cklb_n 0 cklb 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=3 $ slave clock inverters of 3 cells
xpin_cklb_p vddd cklb vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=3
xpin_ckl_n 0 ckl 0 0 sg13_lv_nmos w=2.76u l=0.13u ng=3 $ master clock gates of 3 cells
xpin_ckl_p vddd ckl vddd vddd sg13_lv_pmos w=3.42u l=0.13u ng=3

* bias and sources
xref vdda 0 vref vrg vbp rep kd_refamp
xcascode vdda 0 vbp vbc kd_casbias
* The middle and LSB cells stay steered: odd cells to outa, even cells to outb.
xarray vdda vrg vbp vbc rep c0 c1 c2 c3 c4 c5 c6 outa outb outa outb outa outb outa outb outa outb outa outb outa outb outa outb outa outb kd_array

* MSB slice
xslice d0 d1 d2 d3 d4 d5 d6 cks cksb c0 c1 c2 c3 c4 c5 c6 outa outb vddd 0 vdda kd_msb_slice

* outputs
routa outa 0 100
couta outa 0 2p
routb outb 0 100
coutb outb 0 2p

* Start every latch in the state that its data leave: with the clock low, the master holds
* d and the open slave passes it. The master loop is bistable, so its state is set here
* rather than left to gmin or source stepping, which can leave it metastable.
.ic v(xslice.xl0.m)=0 v(xslice.xl0.mb)={vdd} v(xslice.xl0.qa)={vdd} v(xslice.xl0.qb)=0
+ v(xslice.xl1.m)={vdd} v(xslice.xl1.mb)=0 v(xslice.xl1.qa)=0 v(xslice.xl1.qb)={vdd}
+ v(xslice.xl2.m)=0 v(xslice.xl2.mb)={vdd} v(xslice.xl2.qa)={vdd} v(xslice.xl2.qb)=0
+ v(xslice.xl3.m)={vdd} v(xslice.xl3.mb)=0 v(xslice.xl3.qa)=0 v(xslice.xl3.qb)={vdd}
+ v(xslice.xl4.m)=0 v(xslice.xl4.mb)={vdd} v(xslice.xl4.qa)={vdd} v(xslice.xl4.qb)=0
+ v(xslice.xl5.m)={vdd} v(xslice.xl5.mb)=0 v(xslice.xl5.qa)=0 v(xslice.xl5.qb)={vdd}
+ v(xslice.xl6.m)=0 v(xslice.xl6.mb)={vdd} v(xslice.xl6.qa)={vdd} v(xslice.xl6.qb)=0

* Guess the rest of every cell from that state: clocks at rest, true and complement, and
* the buffers that follow the latch nodes
.nodeset v(xslice.xl0.ckn)={vdd} v(xslice.xl0.ckbn)=0 v(xslice.xl0.ckbd)={vdd} v(xslice.xl0.mf)=0 v(xslice.xl0.xa)={vdd} v(xslice.xl0.xb)=0
+ v(xslice.xl0.a1)={vdd} v(xslice.xl0.a2)=0 v(xslice.xl0.a3)={vdd} v(xslice.xl0.a4)=0 v(xslice.ga0)={vdd} v(xslice.xl0.b1)=0 v(xslice.xl0.b2)={vdd} v(xslice.xl0.b3)=0 v(xslice.xl0.b4)={vdd} v(xslice.gb0)=0
+ v(xslice.xl1.ckn)={vdd} v(xslice.xl1.ckbn)=0 v(xslice.xl1.ckbd)={vdd} v(xslice.xl1.mf)={vdd} v(xslice.xl1.xa)=0 v(xslice.xl1.xb)={vdd}
+ v(xslice.xl1.a1)=0 v(xslice.xl1.a2)={vdd} v(xslice.xl1.a3)=0 v(xslice.xl1.a4)={vdd} v(xslice.ga1)=0 v(xslice.xl1.b1)={vdd} v(xslice.xl1.b2)=0 v(xslice.xl1.b3)={vdd} v(xslice.xl1.b4)=0 v(xslice.gb1)={vdd}
+ v(xslice.xl2.ckn)={vdd} v(xslice.xl2.ckbn)=0 v(xslice.xl2.ckbd)={vdd} v(xslice.xl2.mf)=0 v(xslice.xl2.xa)={vdd} v(xslice.xl2.xb)=0
+ v(xslice.xl2.a1)={vdd} v(xslice.xl2.a2)=0 v(xslice.xl2.a3)={vdd} v(xslice.xl2.a4)=0 v(xslice.ga2)={vdd} v(xslice.xl2.b1)=0 v(xslice.xl2.b2)={vdd} v(xslice.xl2.b3)=0 v(xslice.xl2.b4)={vdd} v(xslice.gb2)=0
+ v(xslice.xl3.ckn)={vdd} v(xslice.xl3.ckbn)=0 v(xslice.xl3.ckbd)={vdd} v(xslice.xl3.mf)={vdd} v(xslice.xl3.xa)=0 v(xslice.xl3.xb)={vdd}
+ v(xslice.xl3.a1)=0 v(xslice.xl3.a2)={vdd} v(xslice.xl3.a3)=0 v(xslice.xl3.a4)={vdd} v(xslice.ga3)=0 v(xslice.xl3.b1)={vdd} v(xslice.xl3.b2)=0 v(xslice.xl3.b3)={vdd} v(xslice.xl3.b4)=0 v(xslice.gb3)={vdd}
+ v(xslice.xl4.ckn)={vdd} v(xslice.xl4.ckbn)=0 v(xslice.xl4.ckbd)={vdd} v(xslice.xl4.mf)=0 v(xslice.xl4.xa)={vdd} v(xslice.xl4.xb)=0
+ v(xslice.xl4.a1)={vdd} v(xslice.xl4.a2)=0 v(xslice.xl4.a3)={vdd} v(xslice.xl4.a4)=0 v(xslice.ga4)={vdd} v(xslice.xl4.b1)=0 v(xslice.xl4.b2)={vdd} v(xslice.xl4.b3)=0 v(xslice.xl4.b4)={vdd} v(xslice.gb4)=0
+ v(xslice.xl5.ckn)={vdd} v(xslice.xl5.ckbn)=0 v(xslice.xl5.ckbd)={vdd} v(xslice.xl5.mf)={vdd} v(xslice.xl5.xa)=0 v(xslice.xl5.xb)={vdd}
+ v(xslice.xl5.a1)=0 v(xslice.xl5.a2)={vdd} v(xslice.xl5.a3)=0 v(xslice.xl5.a4)={vdd} v(xslice.ga5)=0 v(xslice.xl5.b1)={vdd} v(xslice.xl5.b2)=0 v(xslice.xl5.b3)={vdd} v(xslice.xl5.b4)=0 v(xslice.gb5)={vdd}
+ v(xslice.xl6.ckn)={vdd} v(xslice.xl6.ckbn)=0 v(xslice.xl6.ckbd)={vdd} v(xslice.xl6.mf)=0 v(xslice.xl6.xa)={vdd} v(xslice.xl6.xb)=0
+ v(xslice.xl6.a1)={vdd} v(xslice.xl6.a2)=0 v(xslice.xl6.a3)={vdd} v(xslice.xl6.a4)=0 v(xslice.ga6)={vdd} v(xslice.xl6.b1)=0 v(xslice.xl6.b2)={vdd} v(xslice.xl6.b3)=0 v(xslice.xl6.b4)={vdd} v(xslice.gb6)=0

* Guess the clock driver at rest and the bias, so that Newton reaches the operating point
* without stepping
.nodeset v(xclock.clkn)={vdd} v(xclock.clkt)=0 v(xclock.clkb)={vdd} v(xclock.nk1)={vdd}
+ v(xclock.ck0)=0 v(xclock.ckbd)={vdd} v(xclock.nb1)={vdd} v(xclock.ckb0)={vdd} v(xclock.ckd)=0
+ v(xclock.dk1)={vdd} v(xclock.db1)=0 v(xclock.sk1)={vdd} v(xclock.sb1)=0 v(xclock.mk1)={vdd}
+ v(xclock.mb1)=0 v(xclock.lk1)={vdd} v(xclock.lb1)=0 v(cks)=0 v(cksb)={vdd} v(ckm)=0
+ v(ckmb)={vdd} v(ckl)=0 v(cklb)={vdd}
.nodeset v(vrg)={vdd-0.54} v(vbp)={vdd-0.54} v(vbc)={vdd-0.72} v(rep)=0.3
+ v(c0)=0.62 v(c1)=0.62 v(c2)=0.62 v(c3)=0.62 v(c4)=0.62 v(c5)=0.62 v(c6)=0.62
+ v(outa)=0.1 v(outb)=0.1 v(xref.o1)=0.4 v(xref.d1)=0.42 v(xref.nb)=0.43 v(xref.pb)={vdd-0.48}
+ v(xref.tail)={vdd-0.25} v(xcascode.nr)=0.33 v(xcascode.ns)={vdd-0.22}

.control
set wr_singlescale
set wr_vecnames
tran 20p 31n
wrdata skew_gates.dat v(xslice.ga0) v(xslice.gb0) v(xslice.ga1) v(xslice.gb1) v(xslice.ga2) v(xslice.gb2) v(xslice.ga3) v(xslice.gb3) v(xslice.ga4) v(xslice.gb4) v(xslice.ga5) v(xslice.gb5) v(xslice.ga6) v(xslice.gb6)
wrdata skew_nodes.dat v(clk) v(cksb) v(ckmb) v(cklb) v(vddd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
.endc
.end
