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

What the figure measures at the slow corners
--------------------------------------------

The runs below are ``signoff sim signoff/kedrin.toml steps --corner
tt,ss_hot,ss_cold,ff_cold -j 2`` on commit ``57a6251`` with the slice
extracted. Unchanged, that commit gives exactly the figures of ``28d8ba9``
above. The other columns were read from each run folder's
``steps_out.dat`` and ``steps_nodes.dat`` with the functions of
``kedrin.post.steps``.

The reference slot does not hold a clock disturbance alone. The slice's
latches start from the operating point with every MSB cell on ``ioutb``, and
the first write at about 4 ns steers MSB cells 1 to 3 over, a step of
1650 uA. The reference slot opens at 7.5 ns, in the tail of that step, so it
holds a settling step of its own (the differential current before and after
its window). Every later slot starts within 0.04 uA of the same level. The
subtraction adds this step, of one sign, to every step, so it shortens up
steps and lengthens down steps by the tail's area over the step's height. For
the 1 LSB step at ss_hot that is 5.0 fC over 4.4 uA, and the up step reads
5.11 uA against 4.43 uA without the reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference slot step (uA)
     - 1 LSB lag, bench (ps)
     - 1 LSB lag, without the reference, up / down (ps)
   * - tt
     - −0.052
     - 36.9
     - −15.2 / −10.2
   * - ss_hot
     - −0.679
     - 252.2
     - −43.3 / −38.6
   * - ss_cold
     - −0.279
     - 135.8
     - −33.7 / −29.2
   * - ff_cold
     - 0.000
     - 14.4
     - −7.3 / −4.8

The 252 ps at ss_hot is therefore an artefact of the reference slot. Up and
down agree within 5 ps without it at every corner. The bench should start
the slice's latches in their held state or open the reference slot after the
first write has settled, before its figure is used at ss. The timing read
without the reference and from the gate crossings is below (negative means
earlier than MSB cell 0).

.. list-table::
   :header-rows: 1

   * - Corner
     - Middle, centroid / gates (ps)
     - 4 LSB, centroid / gates (ps)
     - 1 LSB, centroid / gates (ps)
     - ``cksb`` after ``ckmb`` / ``cklb`` (ps)
   * - tt
     - +6.9 / −20.4
     - −8.0 / −27.5
     - −15.2 / −27.4
     - 17.2 / 19.1
   * - ss_hot
     - −24.1 / −47.0
     - −35.9 / −56.6
     - −43.3 / −56.6
     - 27.1 / 27.4
   * - ss_cold
     - −14.9 / −49.8
     - −27.8 / −58.6
     - −33.7 / −58.6
     - 27.3 / 25.8
   * - ff_cold
     - +14.5 / −8.3
     - +4.2 / −13.8
     - −7.3 / −13.7
     - 11.6 / 14.1

Each entry is the worse of the two directions. So the real lags are up to
24, 36 and 43 ps at ss_hot, not 53, 94 and 252 ps, but they still miss 10 ps.
The middle and LSB gates cross 8 to 59 ps before the MSB gates. About half
of that is the later arrival of ``cksb`` behind the extracted spine, and the
rest is the slice's latch path (clock pin to gate), which is 2 ps slower than
the schematic latch at tt, 19 to 22 ps slower at ss and 3 ps faster at
ff_cold. Measured from its own gate crossing, each cell's centroid comes
later than the MSB cell's by an offset that changes little with the corner:
21 to 36 ps for the middle cell, 15 to 33 ps for the 4 LSB cell and 6 to
29 ps for the 1 LSB cell, largest at ss_cold. The feedthrough trims were set
on the schematic slice, and the extracted slice adds gate and output wiring
of its own.

To bring the centroid to zero, the middle, 4 LSB and 1 LSB gates must move by
−3, +6 and +13 ps at tt, +21, +34 and +41 ps at ss_hot, +14, +27 and +31 ps at
ss_cold and −14, −3 and +6 ps at ff_cold. A fixed delay cannot meet 10 ps, as
the spread over the corners is 28 to 35 ps. The same spread is about 7 % of
the ``cksb`` arrival (357 ps at ff_cold, 525 ps at tt, 840 ps at ss) for
every segment, so a delay that scales like a load on the branch driver,
together with a fixed advance of about 40, 30 and 20 ps from the feedthrough
trims, would leave about ±5 ps (the ss_cold residue).

Attempts on the extracted slice
-------------------------------

Each attempt changed the cells of a copy of commit ``57a6251`` and ran the
command above on it. The lags are the bench's figures (worst direction, with
the reference subtraction), then the worst direction without the reference,
and the gate crossings, all against MSB cell 0. The MSB step time moved by
less than 13 ps in every attempt.

1. Every middle and LSB latch was given the wiring of cell 3 of the extracted
   slice, as ``cparasitic`` loads to ``vssd`` in ``kd_lds``: each internal
   node's total extracted capacitance (1.8 to 6.8 fF), 31.1 fF on ``ga`` and
   ``gb``, and the slice spine's share per cell on ``ck`` (6.5 fF) and
   ``ckb`` (5.2 fF). The branch drivers were not changed.
2. The branch wiring was raised to 210 fF on ``ckm`` and ``ckmb`` and 60 fF
   on ``ckl`` and ``cklb``, and the feedthrough trims were widened to 1.35 um
   (``kd_sw_mid``), 0.61 um (``kd_sw_lsb``) and 0.21 um, drain only
   (``kd_sw_lsb1``), for the fixed advance.
3. As attempt 2, with 145 fF on ``ckm`` and ``ckmb`` and 42 fF on ``ckl`` and
   ``cklb``, interpolated from the baseline and attempt 2 for the least
   worst lag over the corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Middle (ps)
     - 4 LSB (ps)
     - 1 LSB (ps)
     - ``cksb`` after ``ckmb`` / ``cklb`` (ps)
   * - 1
     - tt
     - 87.3, +84.6, +71.7
     - 67.8, +62.4, +52.0
     - 76.9, +55.6, +52.1
     - −3.1 / +5.5
   * - 1
     - ss_hot
     - 167.9, +135.0, +112.2
     - 167.3, +99.6, +81.1
     - 396.0, +93.2, +81.1
     - −7.3 / +3.8
   * - 1
     - ss_cold
     - 156.4, +142.2, +111.0
     - 138.2, +109.3, +81.3
     - 224.2, +104.5, +81.2
     - −5.7 / +3.3
   * - 1
     - ff_cold
     - 68.9, +68.0, +45.5
     - 54.2, +52.8, +34.6
     - 50.8, +43.6, +34.7
     - −0.9 / +5.7
   * - 2
     - tt
     - 21.0, +18.4, +42.8
     - 21.9, +16.6, +36.8
     - 46.0, +24.9, +36.9
     - −20.8 / −18.9
   * - 2
     - ss_hot
     - 92.2, +59.9, +66.0
     - 124.1, +56.4, +55.8
     - 370.6, +63.9, +55.7
     - −37.7 / −37.1
   * - 2
     - ss_cold
     - 73.4, +60.1, +65.9
     - 82.6, +55.1, +55.3
     - 177.6, +63.2, +55.3
     - −35.3 / −36.6
   * - 2
     - ff_cold
     - 2.3, +1.4, +29.8
     - 4.9, +3.0, +24.0
     - 20.3, +12.8, +24.1
     - −11.3 / −9.0
   * - 3
     - tt
     - 10.5, −7.9, +16.8
     - 10.5, −5.2, +11.5
     - 26.1, +4.8, +11.6
     - −4.5 / −4.1
   * - 3
     - ss_hot
     - 45.1, +13.8, +17.8
     - 75.1, +9.2, +12.7
     - 313.3, +15.4, +12.6
     - −10.4 / −12.6
   * - 3
     - ss_cold
     - 31.6, +18.2, +18.4
     - 51.1, +23.1, +14.3
     - 148.7, +31.8, +14.5
     - −8.6 / −12.4
   * - 3
     - ff_cold
     - 20.3, −19.4, +13.9
     - 16.3, −14.5, +9.7
     - 11.9, −4.9, +9.8
     - −1.8 / −0.3

Attempt 1 shows that the extracted capacitance cannot be lumped to ground on
the schematic latch. The gates then crossed 72 to 112 ps after the MSB gates,
although the drawn latch path is at most 22 ps slower than the schematic
one. Much of each node's extracted capacitance couples to nodes that move
with it.

Attempt 2 shows that a load on the branch scales about three times as much
from ff_cold to ss (the gates moved by 38, 63 and 115 ps at ff_cold, tt and
ss) as the correction that is needed. The widened trims advanced the middle
centroid by 49 ps at tt and ff_cold but by 32 ps at ss_hot.

Attempt 3 puts the middle and LSB gates 8 to 19 ps after the MSB gates at
every corner, each segment within 6 ps over the corners, yet the centroids spread
over 37 ps (middle −19 to +18 ps, 4 LSB −15 to +23 ps, 1 LSB −5 to +32 ps
without the reference). What is left is the cell's own gate-to-output
response, which moves with the corner differently for the one-finger
switches with their overlap trims than for the drawn 14-finger MSB switch
and its wiring. None of the three attempts meets 10 ps at every corner, and
no cell change is proposed. Clock branch loads and trims on estimated cells
can trade one corner against another but cannot close the spread. The next
step is to draw a middle and an LSB cell and set the trims on their
extracted netlists, and to correct the bench's reference slot, so that the
slow-corner figures measure timing.

Reference slot moved
--------------------

The reference slot now opens at the falling edge at 17.5 ns, two slots after
the slice's first write, and every step follows 10 ns later than before. The
reference slot then moves the differential current by at most 0.051 uA (tt),
0.035 uA (ss_hot), 0.027 uA (ss_cold) and 0.037 uA (ff_cold), and up and
down steps read within 11 ps of each other. ``signoff sim
signoff/kedrin.toml steps --corner tt,ss_hot,ss_cold,ff_cold -j 4`` with the
moved slot and unchanged cells gives these lags against MSB cell 0, the worst
of the two directions:

.. list-table::
   :header-rows: 1

   * - Corner, extracted slice
     - Middle (ps)
     - 4 LSB (ps)
     - 1 LSB (ps)
   * - tt
     - 7.3
     - 8.8
     - 18.2
   * - ss_hot
     - 24.4
     - 36.4
     - 45.3
   * - ss_cold
     - 15.4
     - 28.6
     - 36.6
   * - ff_cold
     - 14.9
     - 5.0
     - 10.5

These are the figures that the plan's 10 ps is judged by. Every lag at the
slow corners is the middle and LSB cells stepping early, as the gate
crossings above show. The model takes each segment's delays from the same
deck (``doc/model.rst``), and the ``sine`` rows hold at both slow corners
with more than 13 dB to spare.

The redesigned cells
--------------------

The five-stage latch cell, the 280 um MSB switch with its 2.2 pF reservoir,
and the redrawn slice (``doc/failures/slice_redesign_sndr.rst``) came with
the middle and binary switches scaled to the new MSB switch, their dummies
and feedthrough trims simply doubled, and the slice's clock branch made
2.75 times wider. The ``steps`` bench was not rerun before the CI run, which
missed SNDR. Rerun afterwards on the redesign (commit ``cbdc279``, the whole
DAC with the slice's extraction, fingers joined), ``signoff sim
signoff/kedrin.toml steps --corner C`` gave at tt:

.. list-table::
   :header-rows: 1

   * - Cell, tt, up step
     - Clock branch rises (ps)
     - Gates cross (ps)
     - Centroid (ps)
     - Glitch area (ps)
   * - MSB cell 0
     - 533.6
     - 818.1
     - 1459.2
     - −317
   * - Middle cell 7
     - 528.2
     - 872.8
     - 1591.2
     - −385
   * - 4 LSB cell
     - 524.5
     - 862.0
     - 1643.4
     - −429

The glitch area is the integral of the normalized step where it is below
zero in its first 1.2 ns, the gate feedthrough that swings the output the
wrong way; it was read from the run folder with the functions of
``kedrin.post.steps``. So the middle and LSB cells stepped 132 to 189 ps
after the MSB cell at every corner (middle 135.6 / 141.5 / 145.2 / 135.1 ps,
1 LSB 189.1 / 181.0 / 185.6 / 204.3 ps at tt / ss_hot / ss_cold / ff_cold).
Two parts add up: their gates crossed 44 to 55 ps after the MSB gates, with
the clock branches within 10 ps of each other, because the drawn MSB latch
is faster than the schematic latch of the middle and binary cells; and their
feedthrough charge, per unit of current, was 68 to 112 ps of the step more
than the MSB cell's.

Attempts, each on a copy of ``cbdc279`` with the cells changed, the worst
direction's lag of middle / 4 LSB / 1 LSB against MSB cell 0 (a negative
sign where the cells step early):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt (ps)
     - ss_hot (ps)
     - ss_cold (ps)
     - ff_cold (ps)
   * - A. Dummies 25 % narrower (66, 70 and 73 um)
     - 133.8 / 185.8 / 186.6
     -
     -
     -
   * - B. Dummies halved (44, 48 and 51 um)
     - 135.3 / 184.0 / 183.2
     -
     -
     -
   * - C. Feedthrough trims doubled (3, 1.5 and 0.4 um)
     - 35.2 / 89.8 / 60.1
     -
     -
     -
   * - D. Trims interpolated from C (3.54, 2.19, 1.09 and 0.52 um)
     - −4.6 / −7.2 / −8.8
     - 31.5 / 26.5 / 26.4
     - 36.2 / 31.8 / 32.1
     - −34.9 / −30.1 / −35.0
   * - E. D with the slice branch's first stage at 1.2 / 0.6 um
     - −123.0 / −122.9 / −124.8
     -
     -
     -
   * - F. D without dummies
     - −12.8 / −10.4 / −13.3
     -
     - 31.2 / 22.3 / 23.3
     - −30.0 / −27.8 / −29.6
   * - G. F with the slice branch's first stage at 2.4 / 1.2 um and trims
       2.96, 1.9, 0.95 and 0.44 um
     - −3.0 / −4.4 / −4.2
     - −3.1 / −7.8 / −7.2
     - 12.6 / −4.4 / 3.1
     - −1.2 / 4.9 / 9.2
   * - H. G with the middle trim at 3.01 um (adopted, commit ``b988513``)
     - −6.4 / −4.4 / −4.2
     - −5.8 / −7.8 / −7.2
     - 9.9 / −4.4 / 3.1
     - −5.3 / 4.9 / 9.2

A and B show that the dummies hardly set the gate crossing: halving them
moved it by 10 ps. D shows that trims alone align tt only, because the gate
crossing's lag grows with the corner (38, 55 and 77 ps at ff_cold, tt and
ss_cold) while the feedthrough charge does not. E shows the slice branch's
first stage as the lever for the gate crossing: a third of its width made
``cksb`` 81 ps later and ``ckmb`` 22 ps earlier, as ``ck0`` carries less load.
The dummies cost about 1 mW in the sine at tt (4.9 middle toggles a sample at
200 MS/s on 2 × 88 um of inverted gate) and are dropped.

In H the slice's branch starts about 34 ps after the middle and LSB branches
at tt, and the gates of every segment cross within 15 ps of each other; this
delay scales with the corner as the latch path does. The trims then cancel
the feedthrough charge, which does not. Every segment steps within 10 ps of
the MSB cell at the four corners, the plan's aim, on this netlist: the slice
extracted with its fingers joined, the middle and binary cells and the clock
driver still schematics. The branch delay and the trims stand for the latch
wiring of the middle and binary cells, so they are set again when those cells
are drawn. The slice's own skew moved from 2.01 to 2.07 ps at tt and from
3.41 to 3.42 ps at ss_cold (``signoff sim signoff/kd_msb_slice.toml skew``).

The alignment holds on the netlist that the whole DAC simulates, the slice's
extraction with the fingers of each device joined (``layout/merge_fingers.py``).
With Magic's netlist, where every finger is a lone device, the same ``steps``
run at tt (commit ``b988513``, the ``extracted`` key removed from a copy of
``signoff/kedrin.toml``) puts the MSB gates' crossing 37 ps later and the MSB
step 174 ps later, so the middle and binary cells read 150 to 161 ps early.
Most of it is the switch's gate-to-drain charge. In a bench of the MSB switch
alone at tt (source 0.65 V, drain 0.2 V, gate stepped from 1.2 to 0.5 V in
50 ps, so the device stays off), the drain takes 61.5 fC from 28 devices of
10 um and 42.6 fC from one device of 280 um in 28 fingers; the kit's model
gives a one-finger device 0.22 fC/um and a multi-finger device 0.84, 0.76 and
0.69 times that at 2, 4 and 28 fingers, whatever the junction areas. The
middle and binary switches are schematics with the multi-finger model, so the
trims are set where every switch uses the same model. Which of the two the
silicon follows is not settled by any run here; it is settled for this DAC
when the middle and binary cells are drawn and extracted the same way.

Drawn array
-----------

With the low slice and the clock driver drawn, every block of the whole DAC is
extracted and joined the same way, and the branch delay and trims of the
earlier sections were set again. All runs below are ``signoff sim
signoff/kedrin.toml steps`` on copies of the tree that differ only in the
sizes given, with ``make layout`` run in each copy. Lags are against MSB cell
0, up / down step, in ps. Negative is early.

The drawn low slice first kept the schematic sizes (the slice branch 34 ps
late, trims 3.01, 1.9, 0.95 and 0.44 um). Its middle cells stepped 89 ps
early at tt with ``kd_lds``, and 119 ps early with ``kd_lds_light``
(``doc/failures/low_slice_skew.rst``).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - tt
     - ss_hot
     - ff_cold
   * - I: middle and LSB first stages weakened (1.02/0.58 um and
       0.5/0.3 um at 0.38 um length), old trims scaled
     - mid −1.8 / +3.3, 1 LSB −8.6 / −0.3
     - mid +79.3 / +85.0
     - mid −59.5 / −53.7
   * - K: branches at their share, every trim 0.15 um
     - mid +42.2 / +43.1, 4 LSB +79.1 / +85.0
     - mid +44.0 / +47.4
     - mid +39.8 / +44.5
   * - P: branches rising together, trims 0.69, 1.07, 0.54 and 0.15 um
     - mid −2.5 / +1.2, 4 LSB −7.8 / −0.9, 1 LSB −20.4 / −12.7
     - mid −5.0 / −1.7, 4 LSB +1.7 / +6.3, 1 LSB −2.8 / +1.9
     - mid +3.9 / +7.5, 4 LSB −7.2 / +0.9, 1 LSB −33.1 / −23.5
   * - Q: as P, and the 1 LSB trim drawn lower with its own gate to the
       strap, 0.25 um (commit ``f3c692a``)
     - mid −2.4 / +1.2, 4 LSB −7.7 / −0.8, 1 LSB −5.2 / +2.4
     - mid −5.0 / −1.7, 4 LSB +1.7 / +6.3, 1 LSB +10.1 / +14.8
     - mid +3.9 / +7.6, 4 LSB −7.1 / +0.9, 1 LSB −15.7 / −6.1

Attempt I delayed the low branches by about 100 ps with weak first stages.
That delay grows 1.6 times at the slow corners and shrinks at ff_cold, while
the lag it cancels does the opposite, so the middle cells stepped 85 ps late
at ss_hot and 60 ps early at ff_cold. The lag is not in the latches. With the
branches together, the middle latch's gates cross within 7 ps of the MSB
gates at every corner, and the lag lies between the gate crossing and the
output step, where the feedthrough trims act. Attempt K shows it: with every
trim at the kit's narrowest device the middle lag is a near constant 42 to
47 ps, and the shift that a trim gives scales with the corner as that lag
does (−45, −35 and −55 ps per um at tt, ss_hot and ff_cold).

Attempt P lets the three branches rise together (within 4.5 ps at the
spines) and sets each trim from K and I. The middle and 4 LSB cells step
within 7.8 ps at the four corners. The 1 LSB cell's trim of 0.15 um, the
kit's narrowest device, read up to 33 ps early, and the cell without a trim
steps 135 to 164 ps late, so the trim's fixed junction and overlap charge make
most of its shift. In Q, the product, the 1 LSB trim stands lower so that its
strip vias clear the gate strap, and its gate rises as drawn to a poly pad
under the strap instead of a wide poly bar. That drawing moves the same
0.15 um trim from 16 ps early to 39 ps late at tt. Widths of 0.24, 0.30 and
0.36 um then read −1.2 / +6.4, −25.4 / −17.7 and −50.3 / −42.5 ps at tt,
about 420 ps a um, and 0.25 um was taken. At ss_cold the cells read
mid −6.5 / −2.9, 4 LSB −2.5 / +2.1 and 1 LSB +7.9 / +15.8 ps (commit
``f3c692a``).

The 1 LSB cell still misses the 10 ps aim, by up to 5.8 ps at the slow corners
and ff_cold. Its trim's shift grows with the supply, as the middle cell's
does, but its own lag moves 14 ps later at the slow corners and 9 ps earlier
at ff_cold against tt, so no width meets all four corners. The cell carries
1/1023 of full scale, so its 16 ps weighs less in the output than 1 ps of the
MSB cells.
