Kedrin sine bench: the whole DAC plays the 128-sample coherent full-scale sine

.include $ROOT/cells/kd_dac.sp

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdec vdd_dec 0 {vdd}

* Reference from the bench, through the bandgap's output resistance
vref vref_source 0 0.3
rref vref_source vref 1k

* Clock through 50 ohm, rising at 2.5 ns plus whole periods
vclk clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* Sense the clock for the decoder
aclk [clk] [clk_digital] clock_sense
.model clock_sense adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Play reset and codes; the file is written by python3 -m kedrin.sine
asource [rst_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] record
.model record d_source (input_file="$ROOT/tests/cases/sine_codes.vec")

* Decoder in Verilator; its 0.5 ns stands for clock-to-output delay
adecoder [rst_n clk_digital c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] decoder
.model decoder d_cosim (simulation="$ROOT/build/cosim/kd_decoder_cosim.so" delay=0.5n)

* Decoder output edges
abridge [q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [b24 b23 b22 b21 b20 b19 b18 b17 b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] output_edges
.model output_edges dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=80p t_fall=80p)

* Decoder output drivers on their own supply
xdriver0 t0 b0 vdd_dec 0 sg13g2_buf_2
xdriver1 t1 b1 vdd_dec 0 sg13g2_buf_2
xdriver2 t2 b2 vdd_dec 0 sg13g2_buf_2
xdriver3 t3 b3 vdd_dec 0 sg13g2_buf_2
xdriver4 t4 b4 vdd_dec 0 sg13g2_buf_2
xdriver5 t5 b5 vdd_dec 0 sg13g2_buf_2
xdriver6 t6 b6 vdd_dec 0 sg13g2_buf_2
xdriver7 t7 b7 vdd_dec 0 sg13g2_buf_2
xdriver8 t8 b8 vdd_dec 0 sg13g2_buf_2
xdriver9 t9 b9 vdd_dec 0 sg13g2_buf_2
xdriver10 t10 b10 vdd_dec 0 sg13g2_buf_2
xdriver11 t11 b11 vdd_dec 0 sg13g2_buf_2
xdriver12 t12 b12 vdd_dec 0 sg13g2_buf_2
xdriver13 t13 b13 vdd_dec 0 sg13g2_buf_2
xdriver14 t14 b14 vdd_dec 0 sg13g2_buf_2
xdriver15 t15 b15 vdd_dec 0 sg13g2_buf_2
xdriver16 t16 b16 vdd_dec 0 sg13g2_buf_2
xdriver17 t17 b17 vdd_dec 0 sg13g2_buf_2
xdriver18 t18 b18 vdd_dec 0 sg13g2_buf_2
xdriver19 t19 b19 vdd_dec 0 sg13g2_buf_2
xdriver20 t20 b20 vdd_dec 0 sg13g2_buf_2
xdriver21 t21 b21 vdd_dec 0 sg13g2_buf_2
xdriver22 t22 b22 vdd_dec 0 sg13g2_buf_2
xdriver23 t23 b23 vdd_dec 0 sg13g2_buf_2
xdriver24 t24 b24 vdd_dec 0 sg13g2_buf_2

* DAC
xdac vdda 0 vddd 0 clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 vref iouta ioutb kd_dac

* Loads, 100 ohm parallel 2 pF, each behind an ammeter
vmeter_a iouta load_a 0
rload_a load_a 0 100
cload_a load_a 0 2p
vmeter_b ioutb load_b 0
rload_b load_b 0 100
cload_b load_b 0 2p

* Solve with KLU at reltol 1e-3, because the whole DAC at the sign-off
* options (sparse, reltol 1e-4) takes about 40 minutes of CPU.
.option klu reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save i(vmeter_a) i(vmeter_b) i(vdda) i(vddd) v(vdda) v(vddd)
+ v(xdac.cks) v(xdac.ckm) v(xdac.ckl)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
+ @n.xdac.xarray.xs0_0.nsg13_lv_pmos[vds] @n.xdac.xarray.xs0_0.nsg13_lv_pmos[vdss]
+ @n.xdac.xarray.xc0.nsg13_lv_pmos[vds] @n.xdac.xarray.xc0.nsg13_lv_pmos[vdss]
+ @n.xdac.xarray.xs7.nsg13_lv_pmos[vds] @n.xdac.xarray.xs7.nsg13_lv_pmos[vdss]
+ @n.xdac.xarray.xc7.nsg13_lv_pmos[vds] @n.xdac.xarray.xc7.nsg13_lv_pmos[vdss]

* Record window ends at 690 ns
tran 10p 692n 0 100p
rusage all

* Outputs and supplies
wrdata sine_out.dat i(vmeter_a) i(vmeter_b) i(vdda) i(vddd) v(vdda) v(vddd)

* Clocks and data at the masters
wrdata sine_timing.dat v(xdac.cks) v(xdac.ckm) v(xdac.ckl)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)

* Saturation of the sources and cascodes of MSB cell 0 and middle cell 7
wrdata sine_margins.dat @n.xdac.xarray.xs0_0.nsg13_lv_pmos[vds] @n.xdac.xarray.xs0_0.nsg13_lv_pmos[vdss]
+ @n.xdac.xarray.xc0.nsg13_lv_pmos[vds] @n.xdac.xarray.xc0.nsg13_lv_pmos[vdss]
+ @n.xdac.xarray.xs7.nsg13_lv_pmos[vds] @n.xdac.xarray.xs7.nsg13_lv_pmos[vdss]
+ @n.xdac.xarray.xc7.nsg13_lv_pmos[vds] @n.xdac.xarray.xc7.nsg13_lv_pmos[vdss]
echo "sine run written"
.endc

.end
