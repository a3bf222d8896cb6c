Redesigned latch cell misses SNDR in the whole DAC
===================================================

A redesign of the latch cell, the MSB switch and the slice was built to close
the plan's figures for skew under mismatch, headroom and the common node. Its
first build (commit ``6c14315`` for the circuits, ``cbdc279`` with its
documents) missed the specification's SNDR row in the whole DAC. The cause
was segment timing, and the fix is commit ``b988513``.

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

Cause
-----

The segments no longer stepped together. The ``steps`` bench, rerun on the
first build, put the middle and binary cells' output steps 132 to 204 ps
after the MSB cell's at the four corners. Their gates crossed 44 to 55 ps
after the MSB gates at tt: the drawn MSB latch is faster than the schematic
latch of the middle and binary cells, and the slice's wider clock branch did
not make up for it. Their gate feedthrough, per unit of current, was also
larger than the MSB cell's, because the dummies and feedthrough trims had
been doubled with the switch rather than trimmed again. The model confirms
the cause: with its MSB delays moved 130 ps later, the parameters of the
failed run give 71.2 dBc SFDR and 62.2 dB SNDR instead of 56.4 and 48.9
(``kedrin.model.bench.figures`` on that run's ``model_parameters.json``).
The skew bench's ``branch_skew_ps`` measures the clock branches only, which
were within 11 ps of each other, so it did not show the lag.

Fix
---

Commit ``b988513`` drops the gate-load dummies of the middle and binary
switches, retrims their feedthrough (3.01, 1.9, 0.95 and 0.44 um), and
narrows the first stage of the slice's clock branch to 2.4 / 1.2 um, so that
``cksb`` rises about 34 ps after ``ckmb`` at tt and the gates of every
segment cross together at every corner. Every segment then steps within
10 ps of the MSB cell at the four corners (``doc/failures/segment_timing.rst``,
which keeps the eight attempts). The dummies' gate charge also cost about
1 mW in the sine at tt.

Result
------

``signoff sim signoff/kedrin.toml sine --corner tt`` on commit ``b988513``
(the whole DAC in transistors with the slice extracted, fingers joined) gives
71.49 dBc SFDR and 62.16 dB SNDR, against 71.26 dBc and 62.51 dB for the
cell before the redesign, with 5.04 mW at tt (6.11 mW in the first build).
The differential HD2 is −105.8 dBc. The single-ended HD2 is −56.2 dBc,
against −62.6 dBc before: the switches twice as wide add output capacitance
that grows with code, and it is common-mode, so it cancels in the differential output (no limit). The
figures at the other corners are those of the CI run in the README.

Power
-----

The plan asks for at most 5 mW at tt. The sine at tt of commit ``b988513``
takes 5.04 mW: 2.65 mW from ``vdda`` and 2.38 mW from ``vddd``, read from the
run's supply currents over the 128 samples. The first build took 6.11 mW,
with 3.46 mW from ``vddd``; the gate-load dummies of the middle and binary
switches were inverted MOS capacitors on a gate that toggles about 4.9 times
a sample in the middle segment, and commit ``b988513``, which drops them
and changes the trims and the slice's branch, takes 1.07 mW less. The cell
before the redesign took 4.37 mW. The remaining rise is in the latch cells:
all 25 have the five-stage buffer whose final stage (122 / 56 um) is sized
for the 2 pF MSB switch gate, while the middle and binary switches are 2.2 to
17.5 um. A final stage sized for them is the lever. It changes their gate
edges, so it is set with their branch timing and trims when those cells are
drawn; until then the 5 mW stands in ``signoff/pending``.
