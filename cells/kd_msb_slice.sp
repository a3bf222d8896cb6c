* MSB slice
.subckt kd_msb_slice d0 d1 d2 d3 d4 d5 d6 ck ckb c0 c1 c2 c3 c4 c5 c6 outa outb vddd vssd vdda

* clock spine, balanced
* The spine enters at cell 3 and runs 3 cells each way, so the farthest cells are
* 3 pitches from the tap on both sides.
xcs_ck ck vssd cparasitic c=30f $ 150 um spine, 20 um cell pitch
xcs_ckb ckb vssd cparasitic c=30f $ 150 um spine, 20 um cell pitch

* cell 0
xl0 d0 ck ckb ga0 gb0 vddd vssd kd_lds
xs0 c0 ga0 gb0 outa outb vdda kd_sw_msb
xwa0 ga0 vddd cparasitic c=5f $ 25 um gate strap, mirrored on gb
xwb0 gb0 vddd cparasitic c=5f $ 25 um gate strap, mirrored on ga
xwd0 d0 vssd cparasitic c=10f $ 50 um data route from the cell edge

* cell 1
xl1 d1 ck ckb ga1 gb1 vddd vssd kd_lds
xs1 c1 ga1 gb1 outa outb vdda kd_sw_msb
xwa1 ga1 vddd cparasitic c=5f $ 25 um gate strap, mirrored on gb
xwb1 gb1 vddd cparasitic c=5f $ 25 um gate strap, mirrored on ga
xwd1 d1 vssd cparasitic c=10f $ 50 um data route from the cell edge

* cell 2
xl2 d2 ck ckb ga2 gb2 vddd vssd kd_lds
xs2 c2 ga2 gb2 outa outb vdda kd_sw_msb
xwa2 ga2 vddd cparasitic c=5f $ 25 um gate strap, mirrored on gb
xwb2 gb2 vddd cparasitic c=5f $ 25 um gate strap, mirrored on ga
xwd2 d2 vssd cparasitic c=10f $ 50 um data route from the cell edge

* cell 3
xl3 d3 ck ckb ga3 gb3 vddd vssd kd_lds
xs3 c3 ga3 gb3 outa outb vdda kd_sw_msb
xwa3 ga3 vddd cparasitic c=5f $ 25 um gate strap, mirrored on gb
xwb3 gb3 vddd cparasitic c=5f $ 25 um gate strap, mirrored on ga
xwd3 d3 vssd cparasitic c=10f $ 50 um data route from the cell edge

* cell 4
xl4 d4 ck ckb ga4 gb4 vddd vssd kd_lds
xs4 c4 ga4 gb4 outa outb vdda kd_sw_msb
xwa4 ga4 vddd cparasitic c=5f $ 25 um gate strap, mirrored on gb
xwb4 gb4 vddd cparasitic c=5f $ 25 um gate strap, mirrored on ga
xwd4 d4 vssd cparasitic c=10f $ 50 um data route from the cell edge

* cell 5
xl5 d5 ck ckb ga5 gb5 vddd vssd kd_lds
xs5 c5 ga5 gb5 outa outb vdda kd_sw_msb
xwa5 ga5 vddd cparasitic c=5f $ 25 um gate strap, mirrored on gb
xwb5 gb5 vddd cparasitic c=5f $ 25 um gate strap, mirrored on ga
xwd5 d5 vssd cparasitic c=10f $ 50 um data route from the cell edge

* cell 6
xl6 d6 ck ckb ga6 gb6 vddd vssd kd_lds
xs6 c6 ga6 gb6 outa outb vdda kd_sw_msb
xwa6 ga6 vddd cparasitic c=5f $ 25 um gate strap, mirrored on gb
xwb6 gb6 vddd cparasitic c=5f $ 25 um gate strap, mirrored on ga
xwd6 d6 vssd cparasitic c=10f $ 50 um data route from the cell edge

* output rails
xwoa outa vssd cparasitic c=40f $ 150 um output rail
xwob outb vssd cparasitic c=40f $ 150 um output rail, mirror of outa
.ends kd_msb_slice
