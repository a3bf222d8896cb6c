* Latch bench: one MSB cell, eight writes of each polarity at 200 MHz

* supplies
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}

* clock, 200 MHz through 50 ohm; rising edges at 0, 5 ns, ...
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk_source clk 50

* data toggles every cycle, 0.5 ns after the rising clock edge
vdata data_source 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
rdata data_source d 50

* clock driver
xclock clk cks cksb ckm ckmb ckl cklb vddd 0 kd_clkdrv

* Load the rest of the clock tree with the gates that its cells hang on it: per cell the
* two pass gates on ckb, and the local clock inverter and master gates on ck. The slice
* spine is wiring and stays an estimate.
xpin_cksb_low 0 cksb 0 0 sg13_lv_nmos w=9.6u l=0.4u ng=6 $ pass gates of 6 cells holding a low
xpin_cksb_high vddd cksb vddd 0 sg13_lv_nmos w=9.6u l=0.4u ng=6 $ pass gates of 6 cells holding a high
xpin_cks_n 0 cks 0 0 sg13_lv_nmos w=5.52u l=0.13u ng=6 $ master clock gates of 6 cells
xpin_cks_p vddd cks vddd vddd sg13_lv_pmos w=6.84u l=0.13u ng=6
xpin_ckmb_low 0 ckmb 0 0 sg13_lv_nmos w=24u l=0.4u ng=15 $ pass gates of 15 cells holding a low
xpin_ckmb_high vddd ckmb vddd 0 sg13_lv_nmos w=24u l=0.4u ng=15 $ pass gates of 15 cells holding a high
xpin_ckm_n 0 ckm 0 0 sg13_lv_nmos w=13.8u l=0.13u ng=15 $ master clock gates of 15 cells
xpin_ckm_p vddd ckm vddd vddd sg13_lv_pmos w=17.1u l=0.13u ng=15
xpin_cklb_low 0 cklb 0 0 sg13_lv_nmos w=4.8u l=0.4u ng=3 $ pass gates of 3 cells holding a low
xpin_cklb_high vddd cklb vddd 0 sg13_lv_nmos w=4.8u l=0.4u ng=3 $ pass gates of 3 cells holding a high
xpin_ckl_n 0 ckl 0 0 sg13_lv_nmos w=2.76u l=0.13u ng=3 $ master clock gates of 3 cells
xpin_ckl_p vddd ckl vddd vddd sg13_lv_pmos w=3.42u l=0.13u ng=3
xspine_cks cks 0 cparasitic c=30f $ 150 um slice spine
xspine_cksb cksb 0 cparasitic c=30f $ 150 um slice spine

* cell under test with its switch; the source is the bench's MSB current
xcell d cks cksb ga gb vddd 0 kd_lds
xswitch c ga gb outa outb vdda kd_sw_msb
isource vdda c 250.2u

* outputs
routa outa 0 100
couta outa 0 2p
routb outb 0 100
coutb outb 0 2p

.control
set wr_singlescale
set wr_vecnames
tran 100p 81n
wrdata latch.dat v(clk) v(d) v(xcell.qa) v(xcell.qb) v(ga) v(gb) v(vddd)
.endc
.end
