Extracted slice skew at ff_cold
===============================

With the first transmission-gate sizing of ``kd_lds`` (slave clock inverters
0.84/0.42 and 1.2/0.6 um, gate halves 1.6 um), ``signoff sim
signoff/kd_msb_slice.toml skew --corner tt,ss_hot,ss_cold,ff_cold -j 2`` on
the extracted slice gave 3.94, 1.73, 0.79 and 5.02 ps, against 1.30, 3.99,
4.55 and 3.04 ps on the schematic (``--schematic``). The ff_cold figure missed
the specification's 5 ps by 0.02 ps. The rising switch gate crossed earlier
than the falling one at both data edges.

The shift came from the wiring of the slave clocks, 4.18 fF on ``ckbn`` and
3.95 fF on ``ckbd``, of which 0.81 fF lay between the two. The load on
``ckbd`` delays the NMOS halves of the transmission gates against the PMOS
halves, so the falling latch node starts later. The ff_cold netlist of that
run, simulated again with the capacitance between ``ckbn`` and ``ckbd``
removed, gave 3.46 ps, and with all of the wiring on ``ckbd`` removed
−2.17 ps. Moving both clock wires from Metal3 to Metal4 and Metal5 cut the
coupling between them to 0.62 fF but added 0.2 to 0.3 fF to each net, so that
drawing was not kept.

``kd_lds`` was then resized with the same topology (slave clock inverters
1.2/0.6 and 1.8/0.9 um, gate halves 2.4 um, stronger true inverters and
buffers). Only the size table of the layout script changed, and the same
command on the extracted slice gave 2.00, 0.71, 1.60 and 2.59 ps.
