Segment timing
==============

The ``sine`` run at ff_cold gave 52.1 dBc SFDR and 44.8 dB SNDR, with odd
spurs at bins 33 and 35, while tt gave 69.4 dBc. The settled output of every
sample lies within 0.5 LSB of a straight line at all four corners, so the
error is in the transitions and not in the static levels.

A scratch deck of ``kd_dac`` at tt, with the data lines held and one cell at a
time toggled from the bench, measured the centroid of each output step after
the falling clock edge. An MSB cell steps after 1325 ps, a middle cell after
1416 ps, the 4 LSB cell after 1419 ps and the 1 LSB cell after 2312 ps. A
numpy record of ideal codes with the middle segment 90 ps late gives 59 dBc
SFDR, so this lag alone is enough to matter, although the tt run does better
than that estimate.

Tying the dummy gate loads of ``kd_sw_mid`` and ``kd_sw_lsb`` to ``vdda``
instead of the common node moved the middle cell by only 16 ps, so the dummies
are not the main cause. The 1 LSB cell is slow because ``kd_sw_lsb`` is sized
for 4 LSB, so its switch charge is four times too large for its current.

This is open. The cause of the middle-cell lag and of the ff_cold spurs must
be found before the corners are closed, starting with the common-node charge
that each switch returns to its current source.
