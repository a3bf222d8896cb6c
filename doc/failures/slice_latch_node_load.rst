Latch node wiring on the drawn slice
====================================

The first drawing of the MSB slice placed the true inverter next to the axis
and the weak latch inverter two columns out, and ran the two cross-coupling
wires on neighbouring Metal4 tracks for about 10 um. Extracted, each latch
node carried 5.5 fF of wiring, 1.8 fF of it between ``qa`` and ``qb``. With
the first cut of ``kd_lds`` (NMOS pass gates), ``signoff sim
signoff/kd_msb_slice.toml skew --corner tt`` in a copy of the project gave
16.0 ps, against 1.9 ps on the schematic with estimated wire loads. The rising
latch node was pulled up through the NMOS pass gate alone, so every
femtofarad on it delayed that edge more than the falling one. The coupling
between the two nodes counts about twice, because they move in opposite
directions. The extracted netlist of that run, simulated again with the
capacitance of the latch nodes removed, gave 0.7 ps, and with only the
``qa`` to ``qb`` capacitance removed 8.1 ps.

The weak latch inverter now sits next to the axis, so the cross-coupling wires
are short, and they take the outer tracks of the channel, 1.2 um apart. The
latch channel was cut from six tracks to three. Each latch node then carried
3.9 fF, 0.5 fF of it to the other node, and the same run gave 10.5 ps. The
present ``kd_lds`` drives both latch nodes through transmission gates, and its
extracted figures are in ``slice_skew_ff_cold.rst``.
