Sine rows with the extracted slice
==================================

Runs: ``signoff sim signoff/kedrin.toml sine --corner C -j 1`` at each of
tt, ss_hot, ss_cold and ff_cold, four at once, on commit ``cab284e``
(final latch buffer PMOS 52 um), with ``kd_msb_slice`` extracted from its
GDS. One more run at tt with ``--schematic`` took the slice's schematic.

.. list-table::
   :header-rows: 1

   * - Corner, view
     - SFDR (dBc, ≥ 55)
     - SNDR (dB, ≥ 50)
     - Smallest source or cascode margin (mV)
   * - tt, extracted
     - 56.77
     - 49.83
     - 46.4
   * - ss_hot, extracted
     - 54.12
     - 47.28
     - 28.4
   * - ss_cold, extracted
     - 52.21
     - 45.42
     - 25.9
   * - ff_cold, extracted
     - 66.02
     - 57.95
     - 58.7
   * - tt, schematic slice
     - 65.42
     - 57.68
     - (not read)

The differential spectrum at tt carries odd spurs across the whole band at
-57 to -65 dBc, the signature of an error locked to the code transitions.

What was checked: a least-squares fit of the mean output current of each
sample against the code step of each segment (scratch script, tt, ss_cold
and ff_cold runs) gives the same fraction of a step for the MSB and middle
segments to within 0.1 % of a period, about 4 ps, so the segments still step
together and segment timing is not the cause. SFDR follows the smallest
saturation margin of the array across the four corners, and drawing the
slice cost 8.6 dB at tt. Both point at the slice's wiring on the output rails
and common nodes (1117 fF extracted in all), which makes the MSB cells'
settled current depend on the code. The mechanism is not yet found.

Fix: open. The rows ``sfdr`` and ``sndr`` stand in ``signoff/pending`` with
these figures. This is the first recorded attempt. The next run to make is
the sine at tt with the extracted slice, with the output rails and common-node
capacitance split out of the extraction one at a time.
