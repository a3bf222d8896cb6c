Segment timing
==============

The ``sine`` run at ff_cold gave 52.1 dBc SFDR and 44.8 dB SNDR, with odd
spurs at bins 33 and 35, while tt gave 69.4 dBc. The settled output of every
sample lies within 0.5 LSB of a straight line at all four corners, so the
error is in the transitions and not in the static levels.

The ``steps`` bench measures it. It runs the whole ``kd_dac`` with the data
held at code 450 and steps MSB cell 0, middle cell 7, the 4 LSB cell and the
1 LSB cell alone, each up and then down, in its own two clock periods. The
step time is the centroid of the normalized differential output step after
the falling clock edge that launches it, over a 7.5 ns window, so the charge
of the glitch counts too. A slot with no step is subtracted first. It moves
the differential current by less than 0.01 uA, so even the 4 uA step of the
1 LSB cell is not disturbed by the clock.

Causes
------

Three causes were found, in order of size.

The dummy gate loads of ``kd_sw_mid`` and ``kd_sw_lsb`` had their source and
drain on the common node. The dummy on the low gate is inverted, and its
channel (about 1.2 pF) moves between the two dummies as the gates cross, so
the common node of a middle or LSB cell rose by 280 to 430 mV in the tt and
ss_hot runs, against 80 mV for an MSB cell, and only the cell's own current
could bring it back. The 1 LSB cell, whose switch was sized for 4 LSB, lagged
by 0.87 to 1.18 ns. A reduced scratch deck at tt (clock driver, bias, array
and the four stepped cells, with the other latches replaced by their clock
pins) gave the middle cell 109 ps and the 1 LSB cell 1024 ps before the
change, and 70 and 58 ps with scaled switches whose dummies hang on ``vdda``.

A one-finger switch couples more gate charge into its own output, per unit
of current, than the 14-finger MSB switch. In a reduced scratch deck at tt
the negative area of the normalized middle step before it rises was 305 ps
against 254 ps for the MSB cell, which is about 50 ps of lag.

The clock driver's middle and LSB branches were sized for the clock pins of
the first ``kd_lds``. With the present latch cell, ``ckmb`` rose 16 ps after
``cksb`` at tt, 23 ps at ss_cold, 24 ps at ss_hot and 11 ps at ff_cold, and
``cklb`` 8, 17, 17 and 4 ps after it. The 20 to 80 % rise of ``cklb`` was also
63 ps against 42 ps for ``cksb`` at tt, so the LSB latches switched later
still (about 8 ps at tt and 17 ps at ss_cold at the switch gates).

Fix
---

Every middle and binary switch is now the MSB switch scaled to its own
current: the pair at the MSB current density, and a MIM capacitor on the
common node of 0.6 pF times its share of the MSB current. The binary cells
have a switch file each (``kd_sw_lsb`` for 4 LSB, ``kd_sw_lsb2``,
``kd_sw_lsb1``). The dummy gate loads hang on ``vdda``, so the common node of
every cell now moves as the MSB cell's does (60 to 79 mV). A small PMOS from
each gate to the opposite output cancels the excess gate feedthrough. It is
trimmed at tt. In ``kd_sw_lsb1`` even a minimum device couples too much, so
only its drain touches the output and its source is tied to its gate.

In ``kd_clkdrv`` the first stages of the middle and LSB branches were made
larger, and the LSB second stage was doubled so that ``cklb`` has the slope
of ``cksb``. The slice branch is unchanged. The larger first stages load
``ck0`` and ``ckb0`` more, so every branch arrives about 16 ps later at tt.

Results
-------

All figures are lags against MSB cell 0, the worst of both step directions,
from ``signoff sim signoff/kedrin.toml steps --corner C`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - MSB step (ps)
     - Middle (ps)
     - 4 LSB (ps)
     - 1 LSB (ps)
   * - before
     - tt
     - 1253
     - 106.1
     - 107.0
     - 1010.7
   * - before
     - ss_hot
     - 1684
     - 131.3
     - 141.0
     - 887.6
   * - before
     - ss_cold
     - 1670
     - 126.6
     - 137.3
     - 871.8
   * - before
     - ff_cold
     - 1048
     - 102.1
     - 96.8
     - 1176.4
   * - first fix
     - tt
     - 1268
     - 1.0
     - 4.7
     - 3.4
   * - first fix
     - ss_hot
     - 1712
     - 1.4
     - 10.7
     - 10.4
   * - first fix
     - ss_cold
     - 1694
     - 7.9
     - 18.5
     - 20.0
   * - first fix
     - ff_cold
     - 1059
     - 2.8
     - 9.8
     - 9.3
   * - after
     - tt
     - 1267
     - 3.9
     - 9.8
     - 16.9
   * - after
     - ss_hot
     - 1712
     - 2.3
     - 8.7
     - 15.5
   * - after
     - ss_cold
     - 1695
     - 7.2
     - 6.2
     - 11.1
   * - after
     - ff_cold
     - 1061
     - 1.6
     - 7.6
     - 16.9

The first fix had the scaled switches and the new branch arrival but still
the slow ``cklb`` edge, so the LSB gates crossed 17 ps after the MSB gates at
ss_cold and 3.5 ps after them at ff_cold, and the feedthrough trims, set at tt,
covered that lag at tt only. The "after" rows have the steeper ``cklb`` edge
and a 4 LSB trim of 0.38 um instead of 0.44 um. The LSB gates now cross 3 to
10 ps before the MSB gates, and the 1 LSB cell steps 11 to 17 ps early at
every corner.

The 1 LSB cell still misses the 10 ps aim. Its feedthrough trim is one
minimum device and cannot be made smaller, so the next step is to trim the
LSB branch arrival (the ``xlb1`` stage) so that the LSB gates cross with the
MSB gates, and then to set the 1 LSB cell's gate load rather than its trim.
The 2 LSB cell is not stepped by the bench. Its trim is half the 4 LSB
cell's, by its current.

The first and the "after" runs used the schematic of the MSB slice
(``--schematic``). With the extracted slice the bench stops at its ``.ic``
line, because the latch nodes of the drawn slice have flat names
(``xl0_m`` for ``xl0.m``).

That stop no longer happens. ``signoff sim signoff/kedrin.toml steps
--corner C`` on commit ``28d8ba9`` ran on the extracted slice at the four
corners (tt alone, then the other three with ``-j 3``). The lags below are
the bench's figures, the worst of the two step directions, against MSB cell 0:

.. list-table::
   :header-rows: 1

   * - Corner, extracted slice
     - MSB step (ps)
     - Middle (ps)
     - 4 LSB (ps)
     - 1 LSB (ps)
     - ``cksb`` after ``ckmb`` (ps)
   * - tt
     - 1276.9
     - 9.6
     - 13.6
     - 36.9
     - 17.2
   * - ss_hot
     - 1747.6
     - 53.2
     - 94.4
     - 252.2
     - 27.1
   * - ss_cold
     - 1726.6
     - 28.2
     - 54.8
     - 135.8
     - 27.3
   * - ff_cold
     - 1059.1
     - 15.4
     - 6.0
     - 14.4
     - 11.7

At ss_hot and ss_cold the up step reads early and the down step late by about
the same amount, and the bench's empty reference slot moves by 0.84 and
0.43 uA there, against 0.095 uA at tt. Read without the reference
subtraction (the bench prints both), the middle cell steps 18 to 24 ps before
the MSB cell at ss_hot and 13 to 15 ps at ss_cold, the 4 LSB cell 33 to 36 and
25 to 28 ps, and the 1 LSB cell 38 to 43 and 29 to 34 ps. The MSB gates cross
45 to 50 ps after the middle cells' at the slow corners and 20 ps at tt; the
slice's clock branch ``cksb`` rises 12 to 27 ps after ``ckmb`` with the
extracted spine on it. So the drawn slice's clock spine and gate wiring slow
the MSB cells more at the slow corners than the estimated loads slow the
middle and LSB cells, and a single size of the slice's clock branch would
trade tt against the slow corners. The middle and LSB cells are not drawn, so
their own wiring is still an estimate.

What it costs: the sine at ss_cold on the extracted slice, same commit, gives
68.82 dBc and 59.91 dB (``doc/failures/sine_extracted_slice.rst``), and a
37 ps lag of the 1 LSB step alone, applied to the ideal codes of the sine
record (a numpy sum of the steps, no simulation), gives its largest spur at
−106 dBc. The plan's 10 ps is missed and stands in ``signoff/pending``; the
next step is to draw the middle and LSB cells, or to carry the slice's
extracted per-cell loads into their estimates, and then to trim the slice's
clock branch at every corner.

The SFDR figures in this note (52.1 dBc at ff_cold among them) were read by
the sine post script before its spectrum was fixed, from 64 points a sample,
which aliased the switching glitches (``doc/failures/sine_extracted_slice.rst``).
They are kept as they were read.
