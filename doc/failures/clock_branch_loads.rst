Clock branch skew from estimated pin loads
==========================================

The skew bench first loaded the clock driver's middle and LSB branches with
``cparasitic`` capacitors equal to the cells' pin capacitance. Those scale
with the interconnect corner, while the slice branch drives real gates, so
the branches arrived 17 to 19 ps apart at ss_hot and ss_cold (2.6 ps at tt).
The pin loads are now kit devices of the same gate area as the cells' clock
gates, and the slice branch driver was resized. The ckb arrival then differs
by at most 3.7 ps at tt, 6.0 ps at ss_cold, 4.7 ps at ss_hot and 4.6 ps at
ff_cold. The ss_cold result is still above the 5 ps target.
