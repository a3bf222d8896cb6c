Latch driver skew at ss, 85 C and ff, 0 C
=========================================

With ``kd_lds`` in its first form (NMOS pass gates of 0.4 um, a first buffer
stage with a long NMOS to place its threshold where the latch nodes cross,
and the first-stage PMOS trimmed to 0.74 um), the skew bench on the schematic
gave 1.9 ps at tt, 0.3 ps at ss_cold, 7.3 ps at ss_hot and 6.0 ps at ff_cold.
The specification's row allows 5 ps. In both bad corners the rising switch
gate is the late one at ss_hot and the early one at ff_cold, on both data
edges, so it is a rise-to-fall imbalance and not a true-to-complement one.

Cause
-----

Scratch runs of the skew bench that printed every stage's crossing time in
cell 0 showed where it comes from. The rising latch node crawled up through
the NMOS pass gate as a source follower and crossed mid-supply 35 ps (tt) to
58 ps (ss_hot) after the falling node. The first stage had to place its
threshold near the point where the two nodes cross, and it did so with a long
NMOS, whose edges then changed with temperature differently from the later
stages. Eight sizes (first-stage PMOS and NMOS width and length, pass-gate
width and length, weak-latch PMOS, the PMOS of stages 2 to 4) were each moved
by 10 to 20 % at six corners (tt, ss_hot, ss_cold, ff_cold, and sf and fs at
1.08 V, 0 C). Every one of them shifted the skew in proportion to the
corner's delay, while the error to remove grows with temperature, so no
combination brought all six corners under 3 ps. Cross-coupled inverters
between the two buffers (at the output alone, at the first stage, and at
every stage) made ss_hot worse or sent sf_cold to 9 to 15 ps. An odd number
of buffer stages cancelled the follower against the slow output rise at
ss_hot, but left 7 ps at ss_cold and 15 ps at fs_cold, and a 10 % change of
one width moved it by 10 to 30 ps. A scratch run with 4 fF added to each
latch node (the wiring that the first drawing of the slice put there) moved
the first form by 10 ps at tt and 21 ps at ss_hot.

Fix
---

The slave now writes through CMOS transmission gates, so both latch nodes are
driven rail to rail and the rising node no longer follows the NMOS threshold.
This is a change of the published latch, which writes through single NMOS
pass gates. Each cell makes its own slave clock pair from ``ckb``: the PMOS
halves take ``ckbn`` (one inverter) and the NMOS halves ``ckbd`` (two). The
weak latch has an NMOS keeper of minimum length as strong as its PMOS keeper,
so both nodes fight the same keeper. Every buffer stage is a plain inverter
with P/N = 2, the write path and first two stages were widened by 1.5 to
reduce the share of wiring on the latch nodes, and the final stage is
52/22 um.

``signoff sim signoff/kedrin.toml skew --corner tt,ss_hot,ss_cold,ff_cold``
on the schematic (slice without estimated wire loads) then gave 1.23, 2.95,
1.21 and 2.01 ps, and ``make crossings`` gave 0.45 to 2.72 ps at the seven
crossings (``doc/crossings.rst``). With 4 fF added to each latch node in a
scratch run the skew still moves by 4 to 8 ps at the slow corners, which is
why the extracted slice is the figure that counts (``doc/layout.rst``).
