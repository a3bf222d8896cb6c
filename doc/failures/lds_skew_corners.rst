Latch driver skew at ss, 85 C and ff, 0 C
=========================================

With ``kd_lds`` trimmed for tt (first-stage PMOS 0.74 um), the skew bench on
the schematic gives 1.9 ps at tt, 0.3 ps at ss_cold, 7.3 ps at ss_hot and
6.0 ps at ff_cold. The specification's row allows 5 ps. The ss_hot and
ff_cold results move in the same direction with every sizing tried (first
stage PMOS, weak-latch PMOS, pass-gate width and length, final-stage ratio),
so trimming one corner into the limit pushes the other out. The cause is the
different way the rising latch node (an NMOS source follower on ckb) and the
falling node (two NMOS in series) scale with temperature and process.

This is open. The candidates are a faster ckb edge at the slice, which
reduces the part of the rising node that follows ckb, and CMOS transmission
gates in place of the NMOS pass gates, which would be a recorded change of
the published latch.
