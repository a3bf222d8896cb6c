* Clock driver
.subckt kd_clkdrv clk cks cksb ckm ckmb ckl cklb vddd vssd
* The driver is drawn (layout/kd_clkdrv.py), so its trunk and branch wiring come from
* extraction and this netlist is the LVS reference.

* receiver
xr1_p clkn clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ small load on the 50 ohm line
xr1_n clkn clk vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1
xr2_p clkt clkn vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the ck gate and xr3
xr2_n clkt clkn vssd vssd sg13_lv_nmos w=2u l=0.13u ng=1
xr3_p clkb clkt vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 $ equal to xr2, so both gates switch together
xr3_n clkb clkt vssd vssd sg13_lv_nmos w=2u l=0.13u ng=1

* non-overlap: ck = nor(clkb, ckb delayed), ckb = nor(clkt, ck delayed)
xnk_p1 nk1 clkb vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 $ series pair, 3x the NMOS for a balanced rise
xnk_p2 ck0 ckbd nk1 vddd sg13_lv_pmos w=6u l=0.13u ng=2
xnk_n1 ck0 clkb vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1
xnk_n2 ck0 ckbd vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1
xnb_p1 nb1 clkt vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 $ mirror of the ck gate
xnb_p2 ckb0 ckd nb1 vddd sg13_lv_pmos w=6u l=0.13u ng=2
xnb_n1 ckb0 clkt vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1
xnb_n2 ckb0 ckd vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1

* gap delay, two inverters a side
xdk1_p dk1 ck0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum load on ck0
xdk1_n dk1 ck0 vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1
xdk2_p ckd dk1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdk2_n ckd dk1 vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1
xdb1_p db1 ckb0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ mirror of the ck side
xdb1_n db1 ckb0 vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1
xdb2_p ckbd db1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdb2_n ckbd db1 vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1

* Branch drivers are scaled with their loads (slice 7 cells and spine, middle 15, LSB 3),
* so every branch has the same RC and the same edge time. The three branches rise together
* at the slices' pins, because every latch takes the same time from ckb to its gates; each
* low switch's feedthrough trim then sets its step on the MSB cell's (steps bench).
* slice branch
xsk1_p sk1 ck0 vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
xsk1_n sk1 ck0 vssd vssd sg13_lv_nmos w=1.2u l=0.13u ng=1
xsk2_p cks sk1 vddd vddd sg13_lv_pmos w=17.6u l=0.13u ng=8
xsk2_n cks sk1 vssd vssd sg13_lv_nmos w=8.8u l=0.13u ng=4
xsb1_p sb1 ckb0 vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
xsb1_n sb1 ckb0 vssd vssd sg13_lv_nmos w=1.2u l=0.13u ng=1
xsb2_p cksb sb1 vddd vddd sg13_lv_pmos w=17.6u l=0.13u ng=8
xsb2_n cksb sb1 vssd vssd sg13_lv_nmos w=8.8u l=0.13u ng=4

* middle branch
* The first stages of the middle and LSB branches are trimmed so that ckmb and cklb rise
* with cksb on the extracted slices' spines.
xmk1_p mk1 ck0 vddd vddd sg13_lv_pmos w=2.6u l=0.13u ng=1
xmk1_n mk1 ck0 vssd vssd sg13_lv_nmos w=1.3u l=0.13u ng=1
xmk2_p ckm mk1 vddd vddd sg13_lv_pmos w=13u l=0.13u ng=4
xmk2_n ckm mk1 vssd vssd sg13_lv_nmos w=6.5u l=0.13u ng=2
xmb1_p mb1 ckb0 vddd vddd sg13_lv_pmos w=2.6u l=0.13u ng=1
xmb1_n mb1 ckb0 vssd vssd sg13_lv_nmos w=1.3u l=0.13u ng=1
xmb2_p ckmb mb1 vddd vddd sg13_lv_pmos w=13u l=0.13u ng=4
xmb2_n ckmb mb1 vssd vssd sg13_lv_nmos w=6.5u l=0.13u ng=2

* LSB branch
xlk1_p lk1 ck0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xlk1_n lk1 ck0 vssd vssd sg13_lv_nmos w=0.42u l=0.13u ng=1
xlk2_p ckl lk1 vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=2
xlk2_n ckl lk1 vssd vssd sg13_lv_nmos w=1.6u l=0.13u ng=1
xlb1_p lb1 ckb0 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xlb1_n lb1 ckb0 vssd vssd sg13_lv_nmos w=0.42u l=0.13u ng=1
xlb2_p cklb lb1 vddd vddd sg13_lv_pmos w=3.2u l=0.13u ng=2
xlb2_n cklb lb1 vssd vssd sg13_lv_nmos w=1.6u l=0.13u ng=1
.ends kd_clkdrv
