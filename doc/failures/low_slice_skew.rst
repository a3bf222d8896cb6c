Low slice skew with the MSB latch
=================================

The first drawing of the low slice gave every middle and binary cell the MSB
cell's latch, ``kd_lds``, whose final stage (122/56 um) is sized for the 2 pF
gate of the MSB switch. On the extracted low slice, ``signoff sim
signoff/kd_low_slice.toml skew --corner tt`` read 5.32 ps, over the 5 ps row.
Every middle cell read -5.00 ps on the rising ``ga`` edge and +5.32 ps on the
falling one. With a gate 16 times lighter, the PMOS-driven rise of the final
stage outran the NMOS-driven fall. The same latches also made the middle cells
step 89 ps ahead of the MSB cells (``steps`` bench at tt).

Three changes were needed. Each was run on the extracted low slice with the
skew bench of its own configuration.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Low slice
     - Skew tt (ps)
     - Skew ss_cold (ps)
     - Common-node rise tt (mV)
   * - ``kd_lds`` in every cell
     - 5.32
     - not run
     - 36.0
   * - ``kd_lds_light``, final stage 7.6/3.5 um
     - 4.24
     - 7.21
     - 31.2
   * - and gate-load dummies on the binary switches
     - 2.11
     - 2.46
     - 154.2
   * - and the middle cell's 137 fF reservoir in the binary cells
     - 2.12
     - 2.71
     - 57.4

``kd_lds_light`` scales the final stage by 1/16 with the middle switch, which
fixed the middle cells (about 2 ps at every corner). The binary gates are 1/2
to 1/8 of the middle gate, so the binary cells still read 3.4 to 7.2 ps, worst
for the 1 LSB cell at ss_cold.

Gate-load dummies on the binary switches give every low gate the middle
gate's load. They sit on the common node, like the switch itself. Tied to
``vdda`` instead, they read 21 to 41 ps on the schematic, because they conduct
at mid-swing where the switch is off. On the common node, their channel charge
lifted the binary reservoirs (17 to 69 fF, scaled with the binary currents) by
up to 154 mV at tt, where the middle cells' nodes rise about 36 mV. The binary cells now take the middle cell's 137 fF reservoir,
so the whole switching network of every low cell is the middle cell's, and only
the current-carrying part is scaled.

The light latch also saves the power of the oversized final stage in 18
latches.
