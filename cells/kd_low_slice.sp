* Low slice
.subckt kd_low_slice d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 ckm ckmb ckl cklb c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 outa outb vddd vssd vdda
* The slice is drawn (layout/kd_low_slice.py), so its wire loads come from extraction
* and this netlist is the LVS reference. The binary cells sit next to the MSB slice,
* under the clock driver, and the middle cells follow.

* binary cell 22
xl22 d22 ckl cklb ga22 gb22 vddd vssd kd_lds_light
xs22 c22 ga22 gb22 outa outb vdda kd_sw_lsb

* binary cell 23
xl23 d23 ckl cklb ga23 gb23 vddd vssd kd_lds_light
xs23 c23 ga23 gb23 outa outb vdda kd_sw_lsb2

* binary cell 24
xl24 d24 ckl cklb ga24 gb24 vddd vssd kd_lds_light
xs24 c24 ga24 gb24 outa outb vdda kd_sw_lsb1

* middle cell 7
xl7 d7 ckm ckmb ga7 gb7 vddd vssd kd_lds_light
xs7 c7 ga7 gb7 outa outb vdda kd_sw_mid

* middle cell 8
xl8 d8 ckm ckmb ga8 gb8 vddd vssd kd_lds_light
xs8 c8 ga8 gb8 outa outb vdda kd_sw_mid

* middle cell 9
xl9 d9 ckm ckmb ga9 gb9 vddd vssd kd_lds_light
xs9 c9 ga9 gb9 outa outb vdda kd_sw_mid

* middle cell 10
xl10 d10 ckm ckmb ga10 gb10 vddd vssd kd_lds_light
xs10 c10 ga10 gb10 outa outb vdda kd_sw_mid

* middle cell 11
xl11 d11 ckm ckmb ga11 gb11 vddd vssd kd_lds_light
xs11 c11 ga11 gb11 outa outb vdda kd_sw_mid

* middle cell 12
xl12 d12 ckm ckmb ga12 gb12 vddd vssd kd_lds_light
xs12 c12 ga12 gb12 outa outb vdda kd_sw_mid

* middle cell 13
xl13 d13 ckm ckmb ga13 gb13 vddd vssd kd_lds_light
xs13 c13 ga13 gb13 outa outb vdda kd_sw_mid

* middle cell 14
xl14 d14 ckm ckmb ga14 gb14 vddd vssd kd_lds_light
xs14 c14 ga14 gb14 outa outb vdda kd_sw_mid

* middle cell 15
xl15 d15 ckm ckmb ga15 gb15 vddd vssd kd_lds_light
xs15 c15 ga15 gb15 outa outb vdda kd_sw_mid

* middle cell 16
xl16 d16 ckm ckmb ga16 gb16 vddd vssd kd_lds_light
xs16 c16 ga16 gb16 outa outb vdda kd_sw_mid

* middle cell 17
xl17 d17 ckm ckmb ga17 gb17 vddd vssd kd_lds_light
xs17 c17 ga17 gb17 outa outb vdda kd_sw_mid

* middle cell 18
xl18 d18 ckm ckmb ga18 gb18 vddd vssd kd_lds_light
xs18 c18 ga18 gb18 outa outb vdda kd_sw_mid

* middle cell 19
xl19 d19 ckm ckmb ga19 gb19 vddd vssd kd_lds_light
xs19 c19 ga19 gb19 outa outb vdda kd_sw_mid

* middle cell 20
xl20 d20 ckm ckmb ga20 gb20 vddd vssd kd_lds_light
xs20 c20 ga20 gb20 outa outb vdda kd_sw_mid

* middle cell 21
xl21 d21 ckm ckmb ga21 gb21 vddd vssd kd_lds_light
xs21 c21 ga21 gb21 outa outb vdda kd_sw_mid
.ends kd_low_slice
