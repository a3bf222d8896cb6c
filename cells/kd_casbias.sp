* Kedrin cascode bias
.subckt kd_casbias vdda vssa vbp vbc

* bias current from the source gate line
xpr nr vbp vdda vdda sg13_lv_pmos w=28u l=2.3u ng=4  $ one array unit, 15.6 uA
xnr nr nr vssa vssa sg13_lv_nmos w=10u l=1u ng=2  $ diode at low V_OV
xnc vbc nr vssa vssa sg13_lv_nmos w=10u l=1u ng=2  $ sink, saturated with vbc down to 0.3 V

* replica stack sets vbc
* The triode source replica sets the array's source V_DS. Its width balances the source and
* cascode margins at ss, 1.08 V, 85 C, where the switch common node leaves the least room.
xpa ns vbc vdda vdda sg13_lv_pmos w=7.2u l=2.3u ng=2  $ triode source replica, source V_DS 16 to 60 mV above V_DSAT over corners
xpc vbc vbc ns vdda sg13_lv_pmos w=24u l=0.3u ng=6  $ cascode replica at the array's density
.ends kd_casbias
