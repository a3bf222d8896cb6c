Kedrin stability bench: loop gain of the reference loop by Tian's method

* supply
vdda vdda 0 {vdd}

* reference through the bandgap's output resistance
vref vref_source 0 0.3
rref vref_source vref 1k

* bias chain and array
xref vdda 0 vref vrg vbp rep_amp kd_refamp
xcascode vdda 0 vbp vbc kd_casbias
xarray vdda vrg vbp vbc rep_array c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 kd_array

* Break the loop at rep, between the replica drain and the set resistor. Both the
* amplifier path and the cascode-bias path through vbc close through this wire, and the
* zero-volt probe leaves the operating point as it is. The loops that avoid it close
* through device capacitances from vbc back to vbp and vrg, with under -26 dB of gain.
vprobe rep_amp rep_array dc 0 ac 1
iprobe 0 rep_array dc 0 ac 0

* switch gates through the drivers' output resistance, full scale into IOUTA
vgate_on gate_on 0 0
vgate_off gate_off 0 {vdd}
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

* loads, 100 ohm parallel 2 pF
rload_a iouta 0 100
cload_a iouta 0 2p
rload_b ioutb 0 100
cload_b ioutb 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(rep_array) v(rep_amp) i(vprobe) v(vrg) v(vbp) v(vbc) v(iouta)

* operating point of the closed loop
op
print v(rep_amp) v(vrg) v(vbp) v(vbc) v(iouta)

* voltage injection, then current injection
ac dec 40 10 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
wrdata stability.dat real(ac1.v(rep_array)) imag(ac1.v(rep_array)) real(ac1.v(rep_amp)) imag(ac1.v(rep_amp)) real(i(vprobe)) imag(i(vprobe))
.endc
.end
