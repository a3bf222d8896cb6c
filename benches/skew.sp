* Skew bench: MSB slice with clock driver, array and bias, every cell toggling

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
* the two pass gates on ckb, and the local clock inverter and master gates on ck.
xpin_ckmb_low 0 ckmb 0 0 sg13_lv_nmos w=24u l=0.4u ng=15 $ pass gates of 15 cells holding a low
xpin_ckmb_high vddd ckmb vddd 0 sg13_lv_nmos w=24u l=0.4u ng=15 $ pass gates of 15 cells holding a high
xpin_ckm_n 0 ckm 0 0 sg13_lv_nmos w=13.8u l=0.13u ng=15 $ master clock gates of 15 cells
xpin_ckm_p vddd ckm vddd vddd sg13_lv_pmos w=17.1u l=0.13u ng=15
xpin_cklb_low 0 cklb 0 0 sg13_lv_nmos w=4.8u l=0.4u ng=3 $ pass gates of 3 cells holding a low
xpin_cklb_high vddd cklb vddd 0 sg13_lv_nmos w=4.8u l=0.4u ng=3 $ pass gates of 3 cells holding a high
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

.control
set wr_singlescale
set wr_vecnames
tran 20p 31n
wrdata skew_gates.dat v(xslice.ga0) v(xslice.gb0) v(xslice.ga1) v(xslice.gb1) v(xslice.ga2) v(xslice.gb2) v(xslice.ga3) v(xslice.gb3) v(xslice.ga4) v(xslice.gb4) v(xslice.ga5) v(xslice.gb5) v(xslice.ga6) v(xslice.gb6)
wrdata skew_nodes.dat v(clk) v(cksb) v(ckmb) v(cklb) v(vddd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
.endc
.end
