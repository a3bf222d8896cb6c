Kedrin start-up bench: bias chain and array from a 1 us supply ramp

* Ramp both supplies and the reference from zero in 1 us. The bench starts with uic,
* so every node begins at 0 V and no operating point can pick the biased state.
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vref vref_source 0 pwl(0 0 1u 0.3)
rref vref_source vref 1k

* bias chain and array
xref vdda 0 vref vrg vbp rep kd_refamp
xcascode vdda 0 vbp vbc kd_casbias
xarray vdda vrg vbp vbc rep c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 kd_array

* switch gates through the drivers' output resistance, full scale into IOUTA
rgate_on gate_on 0 10
rgate_off vddd gate_off 10
rga0 gate_on ga0 1k
rgb0 gate_off gb0 1k
xswitch0 c0 ga0 gb0 iouta ioutb vdda kd_sw_msb
rga1 gate_on ga1 1k
rgb1 gate_off gb1 1k
xswitch1 c1 ga1 gb1 iouta ioutb vdda kd_sw_msb
rga2 gate_on ga2 1k
rgb2 gate_off gb2 1k
xswitch2 c2 ga2 gb2 iouta ioutb vdda kd_sw_msb
rga3 gate_on ga3 1k
rgb3 gate_off gb3 1k
xswitch3 c3 ga3 gb3 iouta ioutb vdda kd_sw_msb
rga4 gate_on ga4 1k
rgb4 gate_off gb4 1k
xswitch4 c4 ga4 gb4 iouta ioutb vdda kd_sw_msb
rga5 gate_on ga5 1k
rgb5 gate_off gb5 1k
xswitch5 c5 ga5 gb5 iouta ioutb vdda kd_sw_msb
rga6 gate_on ga6 1k
rgb6 gate_off gb6 1k
xswitch6 c6 ga6 gb6 iouta ioutb vdda kd_sw_msb
rga7 gate_on ga7 1k
rgb7 gate_off gb7 1k
xswitch7 c7 ga7 gb7 iouta ioutb vdda kd_sw_mid
rga8 gate_on ga8 1k
rgb8 gate_off gb8 1k
xswitch8 c8 ga8 gb8 iouta ioutb vdda kd_sw_mid
rga9 gate_on ga9 1k
rgb9 gate_off gb9 1k
xswitch9 c9 ga9 gb9 iouta ioutb vdda kd_sw_mid
rga10 gate_on ga10 1k
rgb10 gate_off gb10 1k
xswitch10 c10 ga10 gb10 iouta ioutb vdda kd_sw_mid
rga11 gate_on ga11 1k
rgb11 gate_off gb11 1k
xswitch11 c11 ga11 gb11 iouta ioutb vdda kd_sw_mid
rga12 gate_on ga12 1k
rgb12 gate_off gb12 1k
xswitch12 c12 ga12 gb12 iouta ioutb vdda kd_sw_mid
rga13 gate_on ga13 1k
rgb13 gate_off gb13 1k
xswitch13 c13 ga13 gb13 iouta ioutb vdda kd_sw_mid
rga14 gate_on ga14 1k
rgb14 gate_off gb14 1k
xswitch14 c14 ga14 gb14 iouta ioutb vdda kd_sw_mid
rga15 gate_on ga15 1k
rgb15 gate_off gb15 1k
xswitch15 c15 ga15 gb15 iouta ioutb vdda kd_sw_mid
rga16 gate_on ga16 1k
rgb16 gate_off gb16 1k
xswitch16 c16 ga16 gb16 iouta ioutb vdda kd_sw_mid
rga17 gate_on ga17 1k
rgb17 gate_off gb17 1k
xswitch17 c17 ga17 gb17 iouta ioutb vdda kd_sw_mid
rga18 gate_on ga18 1k
rgb18 gate_off gb18 1k
xswitch18 c18 ga18 gb18 iouta ioutb vdda kd_sw_mid
rga19 gate_on ga19 1k
rgb19 gate_off gb19 1k
xswitch19 c19 ga19 gb19 iouta ioutb vdda kd_sw_mid
rga20 gate_on ga20 1k
rgb20 gate_off gb20 1k
xswitch20 c20 ga20 gb20 iouta ioutb vdda kd_sw_mid
rga21 gate_on ga21 1k
rgb21 gate_off gb21 1k
xswitch21 c21 ga21 gb21 iouta ioutb vdda kd_sw_mid
rga22 gate_on ga22 1k
rgb22 gate_off gb22 1k
xswitch22 c22 ga22 gb22 iouta ioutb vdda kd_sw_lsb
rga23 gate_on ga23 1k
rgb23 gate_off gb23 1k
xswitch23 c23 ga23 gb23 iouta ioutb vdda kd_sw_lsb2
rga24 gate_on ga24 1k
rgb24 gate_off gb24 1k
xswitch24 c24 ga24 gb24 iouta ioutb vdda kd_sw_lsb1

* output rails of both slices, 460 fF each as extracted (make layout)
xbusa iouta 0 cparasitic c=460f
xbusb ioutb 0 cparasitic c=460f

* loads, 100 ohm parallel 2 pF, each behind an ammeter
vmeter_a iouta load_a 0
rload_a load_a 0 100
cload_a load_a 0 2p
vmeter_b ioutb load_b 0
rload_b load_b 0 100
cload_b load_b 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(vdda) i(vmeter_a) i(vmeter_b) v(rep) v(vrg) v(vbp) v(vbc)
tran 10n 20u uic
wrdata startup.dat v(vdda) i(vmeter_a) i(vmeter_b) v(rep) v(vrg) v(vbp) v(vbc)
.endc
.end
