Redesigned latch cell misses SNDR in the whole DAC
===================================================

A redesign of the latch cell, the MSB switch and the slice was built to close
the plan's figures for skew under mismatch, headroom and the common node. It
is kept on the branch ``slice-parts`` (commit ``6c14315`` for the circuits,
``cbdc279`` with its documents) and is not adopted, because the whole DAC
misses the specification's SNDR row with it.

What the redesign changed
-------------------------

- Each switch-gate buffer has five stages and is driven from the opposite
  latch node, so every path from a latch node has three PMOS-driven and three
  NMOS-driven edges. The final stage is 122/56 um, at about the effort of
  stage 4.
- Buffer stages 1 to 4 are four narrow fingers each, which the extraction
  makes separate devices, and the write path is twice as wide.
- The MSB switch is 280 um in 28 fingers of 10 um, every cascode 1.5 times
  wider, and the common-node reservoir 2.2 pF. The middle and binary
  switches, reservoirs and dummies were scaled alike.
- The slice was redrawn (476.0 by 68.6 um, DRC clean, LVS matched), and the
  slice's clock branch driver in ``kd_clkdrv`` made 2.75 times wider.

What it met
-----------

On Magic's netlist of the redrawn slice the nominal skew was 2.01, 1.48, 3.41
and 0.08 ps at tt, ss_hot, ss_cold and ff_cold and at most 2.85 ps at the
seven crossings. The common node rose at most 37.5 mV at every corner and
crossing. The source and cascode kept at least 56.0 mV at ss_hot and
61.9 mV at ss_cold in the nominal sample. Sigma of the skew per edge fell to
1.65 and 1.71 ps at tt (59 samples) and 2.73 and 2.63 ps at ss_cold
(29 samples), against 2.92, 3.06, 4.88 and 5.14 ps for the present cell
(``doc/failures/skew_mismatch.rst``). No latch write failed in 400 samples.

What it broke
-------------

The CI run of commit ``6c14315`` (``.ci/run`` in a fresh clone, the slice's
fingers joined in the whole DAC's netlist) gave these ``sine`` figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SFDR (dBc, at least 55)
     - 56.00
     - 55.40
     - 55.34
     - 55.76
   * - SNDR (dB, at least 50)
     - 48.58
     - 47.99
     - 47.96
     - 48.35
   * - Power (mW, at most 7 at tt)
     - 6.11
     - 5.25
     - 5.26
     - 7.14

The present cell gives 68.3 to 71.3 dBc and 59.6 to 62.5 dB. The differential
HD2 stayed below −104 dBc, so the loss is in odd-order spurs and in the
glitch energy, not in the balance of each cell. The model bench of the same
run read the step of MSB cell 0 about 120 ps before that of middle cell 7 at
tt (on-centroids 1.336 and 1.458 ns), and its own SFDR fell to 56.4 dBc.

Cause, as far as it is known
----------------------------

The segments no longer step together. The redesign changed the MSB cell's
output step (a switch twice as wide with a reservoir almost four times as
large) and the slice's clock branch, while the middle cells kept their own
branch and a switch scaled from the new MSB switch. The ``steps`` bench was
not run on the redesign before the CI run, and the skew bench's
``branch_skew_ps`` (8 to 11 ps) measures only the clock, not the output step.
The next step is the ``steps`` bench on the redesign at tt and ss_hot, to
find which part of the 120 ps is the clock branch, the gate edge and the
common node, before the redesign can be adopted.
