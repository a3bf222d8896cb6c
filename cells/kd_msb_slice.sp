* MSB slice
.subckt kd_msb_slice d0 d1 d2 d3 d4 d5 d6 ck ckb c0 c1 c2 c3 c4 c5 c6 outa outb vddd vssd vdda
* The slice is drawn (layout/kd_msb_slice.py), so its wire loads come from extraction
* and this netlist is the LVS reference.

* cell 0
xl0 d0 ck ckb ga0 gb0 vddd vssd kd_lds
xs0 c0 ga0 gb0 outa outb vdda kd_sw_msb

* cell 1
xl1 d1 ck ckb ga1 gb1 vddd vssd kd_lds
xs1 c1 ga1 gb1 outa outb vdda kd_sw_msb

* cell 2
xl2 d2 ck ckb ga2 gb2 vddd vssd kd_lds
xs2 c2 ga2 gb2 outa outb vdda kd_sw_msb

* cell 3
xl3 d3 ck ckb ga3 gb3 vddd vssd kd_lds
xs3 c3 ga3 gb3 outa outb vdda kd_sw_msb

* cell 4
xl4 d4 ck ckb ga4 gb4 vddd vssd kd_lds
xs4 c4 ga4 gb4 outa outb vdda kd_sw_msb

* cell 5
xl5 d5 ck ckb ga5 gb5 vddd vssd kd_lds
xs5 c5 ga5 gb5 outa outb vdda kd_sw_msb

* cell 6
xl6 d6 ck ckb ga6 gb6 vddd vssd kd_lds
xs6 c6 ga6 gb6 outa outb vdda kd_sw_msb
.ends kd_msb_slice
