Kedrin decoder cosimulation smoke test

.param vdd=1.2

* Drive the clock through 50 ohm (rising edges at 1.025 ns + k * 5 ns)
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk 50
cclk clk 0 20f

* Sense the clock into the decoder
aclk [clk] [clk_d] clk_in
.model clk_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Play reset and codes from the vector file
asrc [rst_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] stimulus
.model stimulus d_source (input_file="$ROOT/tests/cases/cosim_smoke.vec")

* Decode the codes
* The library maps the first node of each vector to its MSB, so din runs
* rst_n, clock, code[9] to code[0], and dout runs t[24] down to t[0].
adec [rst_n clk_d c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] decoder
.model decoder d_cosim (simulation="$ROOT/build/cosim/kd_decoder_cosim.so" delay=0.5n)

* Drive the thermometer lines
aout [q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] data_out
.model data_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=80p t_fall=80p)

* Load every line
rl0 t0 0 10k
rl1 t1 0 10k
rl2 t2 0 10k
rl3 t3 0 10k
rl4 t4 0 10k
rl5 t5 0 10k
rl6 t6 0 10k
rl7 t7 0 10k
rl8 t8 0 10k
rl9 t9 0 10k
rl10 t10 0 10k
rl11 t11 0 10k
rl12 t12 0 10k
rl13 t13 0 10k
rl14 t14 0 10k
rl15 t15 0 10k
rl16 t16 0 10k
rl17 t17 0 10k
rl18 t18 0 10k
rl19 t19 0 10k
rl20 t20 0 10k
rl21 t21 0 10k
rl22 t22 0 10k
rl23 t23 0 10k
rl24 t24 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 60n 0 10p
echo "writing cosim_smoke.dat"
wrdata cosim_smoke.dat v(clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
.endc

.end
