Start-up with the cascode-fed bias
==================================

``kd_casbias`` takes its current from one PMOS on VBP alone. The older bias
(finding R4 of the design review) fed that PMOS through a cascode on VBC, like
a middle cell of the array. The current that sets VBC then needs VBC to be low
already. When VBC follows the supply up during the ramp, the cascode stays
off, no current reaches the sink that pulls VBC down, and the replica cascode
(also on VBC) leaves the reference loop with no current to regulate. The
amplifier then drives VRG and VBP to the bottom rail without effect.

The patch ``tests/patches/casbias_vbc_cascode.patch`` puts that cascode back
in a copy of the project. You run it with::

    make startup-r4

The target copies the project to ``build/startup-r4``, applies the patch, and
runs the ``startup`` bench there at tt, ss_hot, ss_cold and ff_cold. It fails
unless the copy misses the ``startup`` row.

Results
-------

Each figure is the ``startup`` bench on the schematic, from ``make
startup-r4`` for the patched copy and from ``signoff sim signoff/kedrin.toml
startup --corner CORNER`` for the design as it is. The settling time is
counted from the end of the 1 µs supply ramp, and 1000 means that the
current at 20 µs is outside 1.7 to 2.3 mA or still moving.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, design (µs)
     - Settling, patched (µs)
     - IOUTA at 20 µs, patched (mA)
   * - tt
     - 2.95
     - 5.28
     - 2.004
   * - ss_hot
     - 2.63
     - 5.04
     - 2.198
   * - ss_cold
     - 2.98
     - 1000
     - 0.007
   * - ff_cold
     - 3.19
     - 4.72
     - 1.830

The patched copy misses the row at tt, ss_hot and ss_cold. At ss_cold the
zero-current state shows for the whole record: VBC stays between 0.78 and
0.89 V (the supply is 1.08 V), VRG and VBP fall to 0.02 V, and IOUTA is below
10 µA at 20 µs. At the other corners the stall ends within about 1 µs of
the ramp's end. IOUTA passes 1 mA at 1.73 µs at tt, 2.05 µs at ss_hot and
1.11 µs at ff_cold (0.89 µs at tt for the design), and then overshoots to
7.7 to 10 mA before it settles.

The state is not permanent in the simulation. VBC leaks down slowly, and a
300 µs transient of the same ss_cold deck (its stop time raised, in the
patched copy, schematic) leaves the stall at 21 µs and settles 25.5 µs after
the start of the ramp. The stall ends through leakage, and ss_cold, with the least
leakage, is the only corner where it outlasts the record. A start with VBC
already near the supply, for example after a supply dip shorter than the
time VBC needs to discharge, would be expected to stall at every corner.
That case has not been simulated.
