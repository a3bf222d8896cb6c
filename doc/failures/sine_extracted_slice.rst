Sine rows with the extracted slice: a spectrum that aliased the glitches
=======================================================================

Symptom
-------

With ``kd_msb_slice`` extracted from its GDS, the ``sine`` bench missed both
rows at three of the four corners. Runs: ``signoff sim signoff/kedrin.toml
sine --corner C -j 1`` at each corner, four at once, on commit ``cab284e``
(final latch buffer PMOS 52 um), and one more at tt with ``--schematic``.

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

The differential spectrum carried odd spurs across the whole band at −57 to
−65 dBc, the signature of an error locked to the code transitions, and the
drawn slice seemed to cost 8.6 dB at tt.

Attempts
--------

1. Segment timing (commit ``cab284e`` runs above). A least-squares fit of the
   mean output current of each sample against the code step of each segment
   gave the MSB and middle segments the same delay to within about 4 ps. So
   the segments stepped together, and timing of the mean current was not the
   cause. The rows were put in ``signoff/pending`` with these figures.

2. The slice's wiring, split out (commit ``28d8ba9``, final buffer 50.4 um).
   The sine at tt on the extracted slice gave 56.23 dBc and 49.36 dB. The
   same deck, rerun by hand with all 1135 wiring capacitors of the extracted
   slice deleted (devices kept), gave 70.40 dBc and 60.83 dB. A fit of the
   output waveform at each instant of a sample against the code step of each
   segment showed why the wiring mattered. The transition of every segment
   opens with a switching glitch about 100 ps wide that peaks at four times the
   step. The slice's wiring moved the MSB cells' glitch by
   about one point of the spectrum's resampling grid (78 ps).

Cause
-----

The fault was in the measurement, not in the circuit.
``kedrin.measure.spectrum.coherent`` resampled the output current at 64
points a sample (78 ps apart) by linear interpolation and took an FFT of
those points. A glitch narrower than that grid was counted by whatever value
the grid happened to read on it: full height, part of it or nothing. That
reading depended on where the glitch fell against the grid, which differs
between the MSB and the middle cells and moves with the wiring. The
per-segment error it made followed the MSB code steps, and so landed on
the odd bins. The same deck data read with finer grids converge on the
exact answer. The tt run on the extracted slice (commit ``28d8ba9``), read
once each way, gave:

.. list-table::
   :header-rows: 1

   * - Reading of the same waveform
     - SFDR (dBc)
     - SNDR (dB)
   * - 64 points a sample (the old measurement)
     - 56.23
     - 49.36
   * - 256 points a sample
     - 71.37
     - 62.52
   * - 1024 points a sample
     - 71.25
     - 62.53
   * - 4096 points a sample
     - 71.27
     - 62.51
   * - exact integral of the simulator's points
     - 71.26
     - 62.51

The deck with the wiring deleted, read exactly, gives 58.48 dBc: without
its wiring load the MSB cells step about 90 ps early (a fit of the mean
current of each sample against each segment's code step), so the wiring is
what the slice was sized for.

Fix
---

``coherent`` now takes each bin as the exact Fourier integral of the
piecewise-linear waveform between the simulator's own points
(``fourier_bins``), so a glitch counts with its whole area and shape
wherever it falls. ``tests/test_spectrum.py`` checks it on a train of 20 ps
triangles whose areas follow the tone, placed at four offsets in the
sample: the fundamental must have its known power and no other bin may rise
above −100 dBc. The old measurement fails that test at every offset.

Results
-------

Read with the fixed measurement from the deck data of the runs named, on
commit ``28d8ba9`` (final buffer 50.4 um), each a run of ``signoff sim
signoff/kedrin.toml sine --corner C -j 1`` in a scratch copy of the project.
All are on the extracted slice unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - SFDR (dBc, ≥ 55)
     - SNDR (dB, ≥ 50)
     - Old reading, 64 points (dBc, dB)
   * - tt
     - 71.26
     - 62.51
     - 56.23, 49.36
   * - ss_hot
     - 68.27
     - 59.63
     - 53.71, 46.93
   * - ss_cold
     - 68.82
     - 59.91
     - 51.77, 45.01
   * - ff_cold
     - 70.70
     - 62.29
     - 64.99, 57.28
   * - tt, schematic slice
     - 70.89
     - 62.28
     - 65.42, 57.68
   * - tt, reltol 1e-4
     - 71.24
     - 62.65
     - 57.18, 50.32
   * - ss_cold, reltol 1e-4
     - 69.25
     - 60.14
     - 51.48, 44.67

So the drawn slice costs nothing measurable against its schematic at tt, and
both rows hold at every corner with 9 dB or more to spare, the slow corners
included (design review F5). The sign-off figures are those of the CI run
named in the README.
