* Latch and switch driver
.subckt kd_lds d ck ckb ga gb vddd vssd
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
xta_p xa m vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 $ sources the rising node through xpa
xta_n xa m vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1 $ sinks the falling node in series with xpa
xtb_p xb mb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 $ mirror of xta_p
xtb_n xb mb vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1 $ mirror of xta_n

* slave pass gates, open while ckb high
* L = 0.4 um drops VTH by 0.15 V at ss, 0 C against minimum length, so the rising node
* passes the first buffer stage through the pass gate alone.
xpa xa ckb qa vssd sg13_lv_nmos w=1.6u l=0.4u ng=1 $ overpowers xlb_p with mismatch at ss
xpb xb ckb qb vssd sg13_lv_nmos w=1.6u l=0.4u ng=1 $ mirror of xpa

* weak latch
xla_p qa qb vddd vddd sg13_lv_pmos w=0.7u l=0.13u ng=1 $ completes the rising node, sets skew at ss
xla_n qa qb vssd vssd sg13_lv_nmos w=0.3u l=0.5u ng=1 $ weak, so it hardly delays the rising node
xlb_p qb qa vddd vddd sg13_lv_pmos w=0.7u l=0.13u ng=1 $ mirror of xla_p
xlb_n qb qa vssd vssd sg13_lv_nmos w=0.3u l=0.5u ng=1 $ mirror of xla_n

* buffer to ga
* The first stage switches near 0.44 VDD, where the latch nodes cross, and the long NMOS
* keeps that ratio over the corners. Later stages taper by 3.5 at P/N = 2.
xa1_p a1 qa vddd vddd sg13_lv_pmos w=0.74u l=0.13u ng=1 $ trimmed for skew at tt
xa1_n a1 qa vssd vssd sg13_lv_nmos w=1u l=0.3u ng=1 $ low threshold that tracks the crossing
xa2_p a2 a1 vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=1
xa2_n a2 a1 vssd vssd sg13_lv_nmos w=1.8u l=0.13u ng=1
xa3_p a3 a2 vddd vddd sg13_lv_pmos w=13u l=0.13u ng=2
xa3_n a3 a2 vssd vssd sg13_lv_nmos w=6.5u l=0.13u ng=2
xa4_p ga a3 vddd vddd sg13_lv_pmos w=44u l=0.13u ng=8 $ 40 ps 20-80 % edges on the switch gate
xa4_n ga a3 vssd vssd sg13_lv_nmos w=22u l=0.13u ng=4

* buffer to gb, identical
xb1_p b1 qb vddd vddd sg13_lv_pmos w=0.74u l=0.13u ng=1
xb1_n b1 qb vssd vssd sg13_lv_nmos w=1u l=0.3u ng=1
xb2_p b2 b1 vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=1
xb2_n b2 b1 vssd vssd sg13_lv_nmos w=1.8u l=0.13u ng=1
xb3_p b3 b2 vddd vddd sg13_lv_pmos w=13u l=0.13u ng=2
xb3_n b3 b2 vssd vssd sg13_lv_nmos w=6.5u l=0.13u ng=2
xb4_p gb b3 vddd vddd sg13_lv_pmos w=44u l=0.13u ng=8
xb4_n gb b3 vssd vssd sg13_lv_nmos w=22u l=0.13u ng=4
.ends kd_lds
