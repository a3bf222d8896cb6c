* Latch bench: one MSB cell, two writes of each polarity at 200 MHz

* supplies
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}

* reference through the bandgap's output resistance
vref vref_source 0 0.3
rref vref_source vref 1k

* clock, 200 MHz through 50 ohm; rising edges at 0, 5 ns, ...
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk_source clk 50

* data toggles every cycle, 0.5 ns after the rising clock edge
vdata data_source 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata data_source d 50

* clock driver
xclock clk cks cksb ckm ckmb ckl cklb vddd 0 kd_clkdrv

* Load the rest of the clock tree with the gates that its cells hang on it: per cell the
* local slave clock inverter on ckb, and the local clock inverter and master gates on ck.
* The slice spine is wiring and stays an estimate.
xpin_cksb_n 0 cksb 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=6 $ slave clock inverters of 6 cells
xpin_cksb_p vddd cksb vddd vddd sg13_lv_pmos w=7.2u l=0.13u ng=6
xpin_cks_n 0 cks 0 0 sg13_lv_nmos w=5.52u l=0.13u ng=6 $ master clock gates of 6 cells
xpin_cks_p vddd cks vddd vddd sg13_lv_pmos w=6.84u l=0.13u ng=6
xpin_ckmb_n 0 ckmb 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 $ slave clock inverters of 15 cells
xpin_ckmb_p vddd ckmb vddd vddd sg13_lv_pmos w=18u l=0.13u ng=15
xpin_ckm_n 0 ckm 0 0 sg13_lv_nmos w=13.8u l=0.13u ng=15 $ master clock gates of 15 cells
xpin_ckm_p vddd ckm vddd vddd sg13_lv_pmos w=17.1u l=0.13u ng=15
xpin_cklb_n 0 cklb 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=3 $ slave clock inverters of 3 cells
xpin_cklb_p vddd cklb vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=3
xpin_ckl_n 0 ckl 0 0 sg13_lv_nmos w=2.76u l=0.13u ng=3 $ master clock gates of 3 cells
xpin_ckl_p vddd ckl vddd vddd sg13_lv_pmos w=3.42u l=0.13u ng=3
xspine_cks cks 0 cparasitic c=30f $ 150 um slice spine
xspine_cksb cksb 0 cparasitic c=30f $ 150 um slice spine

* bias and sources
xref vdda 0 vref vrg vbp rep kd_refamp
xcascode vdda 0 vbp vbc kd_casbias
* Cell 0 feeds the switch under test. The other cells stay steered: odd cells to outa,
* even cells to outb.
xarray vdda vrg vbp vbc rep c outa outb outa outb outa outb outa outb outa outb outa outb outa outb outa outb outa outb outa outb outa outb outa outb kd_array

* cell under test with its switch
xcell d cks cksb ga gb vddd 0 kd_lds
xswitch c ga gb outa outb vdda kd_sw_msb

* outputs
routa outa 0 100
couta outa 0 2p
routb outb 0 100
coutb outb 0 2p

* Start from the state that the data leave: with the clock low and the data 0, the master
* holds 0 and the open slave passes it. The master loop is bistable, so its state is set
* here rather than left to gmin or source stepping, which can leave it metastable.
.ic v(xcell.m)=0 v(xcell.mb)={vdd} v(xcell.qa)={vdd} v(xcell.qb)=0
* Guess the rest of the cell from that state: clocks at rest, true and complement, and
* the buffers that follow the latch nodes
.nodeset v(xcell.ckn)={vdd} v(xcell.ckbn)=0 v(xcell.ckbd)={vdd} v(xcell.mf)=0
+ v(xcell.xa)={vdd} v(xcell.xb)=0 v(xcell.a1)={vdd} v(xcell.a2)=0 v(xcell.a3)={vdd} v(xcell.a4)=0 v(ga)={vdd}
+ v(xcell.b1)=0 v(xcell.b2)={vdd} v(xcell.b3)=0 v(xcell.b4)={vdd} v(gb)=0

* Guess the clock driver at rest and the bias, so that Newton reaches the operating point
* without stepping
.nodeset v(xclock.clkn)={vdd} v(xclock.clkt)=0 v(xclock.clkb)={vdd} v(xclock.nk1)={vdd}
+ v(xclock.ck0)=0 v(xclock.ckbd)={vdd} v(xclock.nb1)={vdd} v(xclock.ckb0)={vdd} v(xclock.ckd)=0
+ v(xclock.dk1)={vdd} v(xclock.db1)=0 v(xclock.sk1)={vdd} v(xclock.sb1)=0 v(xclock.mk1)={vdd}
+ v(xclock.mb1)=0 v(xclock.lk1)={vdd} v(xclock.lb1)=0 v(cks)=0 v(cksb)={vdd} v(ckm)=0
+ v(ckmb)={vdd} v(ckl)=0 v(cklb)={vdd}
.nodeset v(vrg)={vdd-0.54} v(vbp)={vdd-0.54} v(vbc)={vdd-0.72} v(rep)=0.3 v(c)=0.62
+ v(outa)=0.1 v(outb)=0.1 v(xref.o1)=0.4 v(xref.d1)=0.42 v(xref.nb)=0.43 v(xref.pb)={vdd-0.48}
+ v(xref.tail)={vdd-0.25} v(xcascode.nr)=0.33 v(xcascode.ns)={vdd-0.22}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d) v(xcell.qa) v(xcell.qb) v(vddd)
* Stop just after the fourth write phase closes, at the rising clock edge at 20 ns
tran 100p 20.2n
wrdata latch.dat v(clk) v(d) v(xcell.qa) v(xcell.qb) v(vddd)
.endc
.end
