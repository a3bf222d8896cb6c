* Latch and switch driver for the small switches
.subckt kd_lds_light d ck ckb ga gb vddd vssd
* kd_lds with its final stage scaled by 1/16 with the middle cell's switch, so that the
* switch gates of the middle and binary cells see the MSB gate's edge and power is saved.
* local clock for the master
xckn_p ckn ck vddd vddd sg13_lv_pmos w=0.84u l=0.13u ng=1 $ only drives the master gates
xckn_n ckn ck vssd vssd sg13_lv_nmos w=0.42u l=0.13u ng=1

* master, open while ck high
xmi_n d ck m vssd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 2 fF on d, master has 2 ns to settle
xmi_p d ckn m vddd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm1_p mb m vddd vddd sg13_lv_pmos w=0.84u l=0.13u ng=1 $ drives xtb and the keeper
xm1_n mb m vssd vssd sg13_lv_nmos w=0.42u l=0.13u ng=1
xm2_p mf mb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper, yields to d through xmi
xm2_n mf mb vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1
xmf_n mf ckn m vssd sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper gate, closed while ck high
xmf_p mf ck m vddd sg13_lv_pmos w=0.3u l=0.13u ng=1

* true and complement, settled long before the write
xta_p xa m vddd vddd sg13_lv_pmos w=9u l=0.13u ng=1 $ drives the latch node and four first-stage inputs through the gate
xta_n xa m vssd vssd sg13_lv_nmos w=3u l=0.13u ng=1 $ sinks the falling node
xtb_p xb mb vddd vddd sg13_lv_pmos w=9u l=0.13u ng=1 $ mirror of xta_p
xtb_n xb mb vssd vssd sg13_lv_nmos w=3u l=0.13u ng=1 $ mirror of xta_n

* slave clocks, one local pair for both gates
* The PMOS halves take ckbn and the NMOS halves ckbd, one stage later, so both halves
* open within about one inverter delay and every cell sees the same skew between them.
xckbn_p ckbn ckb vddd vddd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ 1.5 times the ckb load of the four-stage cell
xckbn_n ckbn ckb vssd vssd sg13_lv_nmos w=0.9u l=0.13u ng=1
xckbd_p ckbd ckbn vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=1 $ sets when the NMOS halves open
xckbd_n ckbd ckbn vssd vssd sg13_lv_nmos w=1.8u l=0.13u ng=1

* slave transmission gates, open while ckb high
* Full CMOS gates drive both latch nodes rail to rail, so the rising node no longer
* crawls up through an NMOS source follower whose speed follows the NMOS threshold.
xpa_n xa ckbd qa vssd sg13_lv_nmos w=4.8u l=0.13u ng=1 $ keeps the latch node fast under four first-stage inputs
xpa_p xa ckbn qa vddd sg13_lv_pmos w=4.8u l=0.13u ng=1 $ overpowers xlb_n, lifts the rising node
xpb_n xb ckbd qb vssd sg13_lv_nmos w=4.8u l=0.13u ng=1 $ mirror of xpa_n
xpb_p xb ckbn qb vddd sg13_lv_pmos w=4.8u l=0.13u ng=1 $ mirror of xpa_p

* weak latch
xla_p qa qb vddd vddd sg13_lv_pmos w=2.1u l=0.13u ng=1 $ holds the high node while ckb is low
xla_n qa qb vssd vssd sg13_lv_nmos w=0.9u l=0.13u ng=1 $ as strong as xla_p, so both nodes fight the same keeper
xlb_p qb qa vddd vddd sg13_lv_pmos w=2.1u l=0.13u ng=1 $ mirror of xla_p
xlb_n qb qa vssd vssd sg13_lv_nmos w=0.9u l=0.13u ng=1 $ mirror of xla_n

* buffer to ga, from the complement node
* Five stages from the opposite latch node give each gate's path three PMOS-driven and
* three NMOS-driven edges, the latch node's own included. The final stage is large enough
* that its effort is close to stage 4's, so the PMOS-driven and NMOS-driven delays stay
* equal at the sf and fs corners. Stages 1 to 4 use narrow fingers. The kit draws a length
* and width error once a device, whatever its size, and those errors set most of the skew
* between the two paths of a cell. The extraction makes every finger its own device, so on
* the drawn slice the errors average over the fingers. This schematic draws them once an
* instance and reads the spread of the skew high.
xa1_p a1 qb vddd vddd sg13_lv_pmos w=7.2u l=0.13u ng=4 $ four fingers, whose errors average on the drawn slice
xa1_n a1 qb vssd vssd sg13_lv_nmos w=3.6u l=0.13u ng=4
xa2_p a2 a1 vddd vddd sg13_lv_pmos w=17.6u l=0.13u ng=4
xa2_n a2 a1 vssd vssd sg13_lv_nmos w=8.8u l=0.13u ng=4
xa3_p a3 a2 vddd vddd sg13_lv_pmos w=22u l=0.13u ng=4
xa3_n a3 a2 vssd vssd sg13_lv_nmos w=10u l=0.13u ng=4
xa4_p a4 a3 vddd vddd sg13_lv_pmos w=27.2u l=0.13u ng=4
xa4_n a4 a3 vssd vssd sg13_lv_nmos w=12u l=0.13u ng=4
xa5_p ga a4 vddd vddd sg13_lv_pmos w=7.6u l=0.13u ng=2 $ the MSB stage over 16, for 1/16 of its gate
xa5_n ga a4 vssd vssd sg13_lv_nmos w=3.5u l=0.13u ng=1 $ the MSB stage over 16

* buffer to gb, from the true node, identical
xb1_p b1 qa vddd vddd sg13_lv_pmos w=7.2u l=0.13u ng=4
xb1_n b1 qa vssd vssd sg13_lv_nmos w=3.6u l=0.13u ng=4
xb2_p b2 b1 vddd vddd sg13_lv_pmos w=17.6u l=0.13u ng=4
xb2_n b2 b1 vssd vssd sg13_lv_nmos w=8.8u l=0.13u ng=4
xb3_p b3 b2 vddd vddd sg13_lv_pmos w=22u l=0.13u ng=4
xb3_n b3 b2 vssd vssd sg13_lv_nmos w=10u l=0.13u ng=4
xb4_p b4 b3 vddd vddd sg13_lv_pmos w=27.2u l=0.13u ng=4
xb4_n b4 b3 vssd vssd sg13_lv_nmos w=12u l=0.13u ng=4
xb5_p gb b4 vddd vddd sg13_lv_pmos w=7.6u l=0.13u ng=2
xb5_n gb b4 vssd vssd sg13_lv_nmos w=3.5u l=0.13u ng=1
.ends kd_lds_light
