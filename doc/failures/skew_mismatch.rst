Switch-gate skew under mismatch
===============================

The ``skew`` row is judged on the nominal extracted slice, where it gives
0.47 to 4.77 ps at the four corners and the crossings with the final buffer
at 50.4 um (``doc/crossings.rst``).

Final cell (final buffer PMOS 50.4 um): ``signoff sim signoff/kedrin.toml
skew --corner tt --samples 30 -j 2`` on commit ``28d8ba9`` with the slice
extracted, seeds 1 to 30,
finished all 30 samples in 14 minutes. The worst skew of each sample, over the
seven MSB cells and both data edges, was 4.22 to 9.96 ps, with a mean of
6.04 ps and a standard deviation of 1.31 ps; 25 of the 30 samples exceed
5 ps. The signed worst figure has a mean of 0.75 ps and a standard deviation
of 6.24 ps. The nominal sample of the same run gave 1.1 ps.

Earlier cell (final buffer PMOS 52 um): the same command with ``-j 3`` was
stopped by its own 30-minute time-out after 27 of its 30 samples. Those 27
samples (seeds 1 to 27) gave 4.4 to 9.3 ps, mean 7.1 ps, standard deviation
1.3 ps, and a signed mean of 0.4 ps with a standard deviation of 7.3 ps.

In both runs the nominal design is centred and the spread is random.

The cause is the threshold mismatch of the small devices in the write path and
the first two buffer stages (1.5 to 5.4 um wide at minimum length), whose
edges are slow enough that a few millivolts of threshold move a crossing by a
picosecond. Each cell draws its own sample, and the figure is the worst of
seven cells and two edges, so it sits near 2.5 sigma of one cell.

This is open. The specification's row is met as written, but a designer using
the slice should expect 4 to 10 ps in a given part. Reducing it needs the write
path and the first two stages drawn longer and wider (sigma of the threshold
falls with the square root of the gate area) at the cost of clock and data
load, and a mismatch run of the skew bench at each corner after every change.

Four corners on the present cell
--------------------------------

The present cell (final buffer PMOS 50.4 um, cells and slice as in commit
``ea29da1``) was run at the four corners of the specification with ``make
layout`` and then ``make skew-mismatch`` on commit ``5e6011a``. The target
runs the skew bench over mismatch samples and then reads every sample's post:

::

   signoff sim signoff/kedrin.toml skew --corner tt,ss_cold,ff_cold,ss_hot --samples 30 -j 4 \
       --out build/records/skew-mismatch/sim
   python3 -m kedrin.skew_records build/records/skew-mismatch/sim/spec/skew \
       --corners tt,ss_cold,ff_cold,ss_hot --samples 30

The MSB slice is simulated as its extracted netlist (capacitance only), and the
clock driver, array and bias as schematics. Each corner has seeds 1 to 30 and
the nominal run. All 124 runs finished and every post was read. The run took
42.5 minutes on four jobs and 116 CPU-minutes in all (about 56 CPU-seconds a
run), with other work sharing the machine. The mean and range of each corner's
worst skew were added to the script in commit ``04cb4f9`` and read from the
same runs with its second command.

The worst skew of a sample is its ``skew_ps``, taken over the seven cells and
both data edges. For the mean and sigma of an edge, the two writes of a cell
in the same direction are averaged first (they agree within 0.3 ps in these
runs), which gives 210 values per edge and corner. A sign is the ``ga``
crossing time minus the ``gb`` one, as the post prints it. The budget is the sigma per edge at
which the corner's nominal skew plus 2.7 sigma still meets the 5 ps row, that
is (5 ps - \|nominal\|)/2.7.

.. list-table:: Skew under mismatch on the extracted slice, 30 samples a corner
   :header-rows: 1

   * - Corner
     - Samples within 5 ps
     - Rising mean (ps)
     - Rising sigma (ps)
     - Falling mean (ps)
     - Falling sigma (ps)
     - Worst (ps), sample
     - Nominal (ps)
     - Sigma budget (ps)
   * - tt
     - 5 of 30
     - -0.38
     - 2.92
     - +0.81
     - 3.06
     - 9.96, 23
     - 1.10
     - 1.44
   * - ss_cold
     - 0 of 30
     - +0.83
     - 4.88
     - -0.25
     - 5.14
     - 17.45, 23
     - 0.47
     - 1.68
   * - ff_cold
     - 13 of 30
     - -1.51
     - 2.03
     - +1.82
     - 2.11
     - 6.97, 12
     - 1.73
     - 1.21
   * - ss_hot
     - 0 of 30
     - +2.93
     - 4.70
     - -2.34
     - 4.97
     - 19.84, 23
     - 2.83
     - 0.80

The worst skew of a sample averages 6.04 ps at tt (sigma 1.31 ps), 10.06 ps
at ss_cold (2.43 ps), 5.21 ps at ff_cold (0.88 ps) and 10.97 ps at ss_hot
(2.93 ps). At tt the run repeats the figures of commit ``28d8ba9`` above
exactly.

The mean of every edge lies within 0.5 ps of the nominal run's value at that
corner, so the spread is random and not a shift of the centre. The nominal
edges change sign between corners (the rising ``ga`` edge is early at tt and
ff_cold and late at ss_cold and ss_hot). Sigma at the slow corners is 1.6 to
1.7 times that at tt, close to the ratio of their clock-to-gate delays
(1353 and 1357 ps against 845 ps in the nominal runs).

Every corner misses its budget on both edges. If sigma falls with the square
root of the gate area where the sensitivity is, the larger edge's sigma meets
the budget with about 4.5 times the present area at tt, 9.4 times at ss_cold,
3.0 times at ff_cold and 39 times at ss_hot. At ss_hot the nominal 2.83 ps leaves only 0.80 ps of
sigma, so the nominal skew there must come down as well.

Note that sample N has the same seed at every corner, so the four corners
hold the same 30 mismatch draws and not 120 independent ones. Sample 23 is
the worst at tt, ss_cold and ss_hot, each time on the falling edge of cell 0.

A redesign of the cell with five-stage buffers built from narrow fingers
cut sigma per edge by 43 to 49 % on its own redrawn slice, but it is not adopted,
because the whole DAC missed SNDR with it (``doc/failures/slice_redesign_sndr.rst``).
