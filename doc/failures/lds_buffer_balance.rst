Five-stage buffer out of balance at the sf and fs crossings
============================================================

The four-stage buffer of ``kd_lds`` gave the rising switch gate three
PMOS-driven edges and the falling one three NMOS-driven edges, counting the
latch node's own. Its final PMOS therefore traded sf_cold against fs_hot, and
no width held both under 3 ps. The buffer was rebuilt with five stages, each
driven from the opposite latch node (``ga`` from ``qb``), so every path from a
latch node has three edges of each kind.

The first cut had stages of 7.2, 17.6, 22, 27.2 and 63.5 um of PMOS, with
the NMOS at about half. On the schematic it gave 1.64, 1.71, 0.64 and 1.56 ps
at tt, ss_hot, ss_cold and ff_cold, but 10.28 ps at sf_cold and 10.24 ps at
fs_hot, with the rising ``ga`` early at sf and late at fs (``signoff sim
crossings/crossings.toml skew --schematic`` on the working tree before commit
``b88052d``).

Cause
-----

Counting edges balances the PMOS-driven and NMOS-driven delays only when the
stages have equal weight. The final stage drives about 2 pF of switch gate at
an effort near 11, while stages 1 to 4 ran at 1.2 to 2.4. The final stage's
PMOS edge (rising ``ga``) and NMOS edge (falling ``gb``) outweighed everything
before them, so the skew followed the PMOS-to-NMOS strength ratio of the
corner. The skew of a path moves with the difference between the summed
efforts of its odd and even stages, and that difference was about 8.

Fix
---

The final stage was doubled (122 um PMOS in 20 fingers, 56 um NMOS in 8), so
its effort comes down to that of stage 4. With the same first four stages the
gap between sf_cold and fs_hot fell from 19.3 ps to 1.7 ps on the schematic.
The final PMOS was then trimmed on the extracted slice at 11.4, 11.8 and
12.2 um a finger pair (114, 118 and 122 um in all):

.. list-table:: Nominal skew (ps) on the extracted slice against the final PMOS
   :header-rows: 1

   * - Final PMOS (um)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
     - ff_hot_low
   * - 114
     - 0.34
     - 1.69
     - 0.76
     - 1.11
     - 3.57
     - 4.43
   * - 118
     - 1.02
     - 0.40
     - 1.89
     - 0.66
     - 2.50
     - 3.66
   * - 122
     - 2.04
     - 1.54
     - 3.28
     - 0.09
     - 1.08
     - 2.93

The 114 um row ran with the slice's clock branch driver as before, the 118 um
row with one 2 times wider and the 122 um row with the final one, 2.75 times
wider (``kd_clkdrv``, ``xsk`` and ``xsb``). ss_cold and ff_hot_low move in
opposite directions, about 6 ps apart, so no width holds both under 3 ps.
The cell keeps 122 um. The final run on commit ``0f82fb4`` (10 um switch
fingers) gives 2.01, 1.48, 3.41 and 0.08 ps at the four corners and at most
2.85 ps at the seven crossings (``doc/crossings.rst``), so every corner and
crossing holds the 5 ps row, and ss_cold misses the plan's 3 ps by 0.41 ps.

Two other levers were tried on the schematic and dropped. A first-stage PMOS
narrower by a third moved the skew by 16 ps at tt and 26 ps at ss_hot, far
more than the imbalance it was meant to cancel. Driving the NMOS halves of the
slave transmission gates from ``ckb`` instead of ``ckbd`` took the slow
corners' excess away, which shows that it comes from the order in which the
two halves open, but shifted every corner by 24 to 61 ps.
