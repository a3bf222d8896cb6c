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

Where the spread comes from
---------------------------

The spread was taken apart on the schematic of the first five-stage cell
(stages of 1.8, 4.4, 11, 13.5 and 65 um of PMOS, each one device), at tt, with
20 fixed-seed samples of the skew bench a run. The kit's mismatch was switched
off (``mm_ok=0``) on every device of ``kd_lds`` outside one group at a time.

.. list-table:: Sigma of the signed skew per edge, mismatch in one group only
   :header-rows: 1

   * - Group with mismatch
     - Rising (ps)
     - Falling (ps)
   * - Every device
     - 4.14
     - 4.11
   * - Buffer stages 1 to 5
     - 3.88
     - 3.81
   * - Stage 1 only
     - 2.10
     - 1.97
   * - Stage 2 only
     - 1.63
     - 1.73
   * - Stage 3 only
     - 1.18
     - 1.22
   * - Stages 4 and 5 only
     - 2.57
     - 2.40
   * - Transmission gates, true inverters, weak latch
     - 0.80
     - 0.76
   * - Master and slave clock inverters
     - 0.46
     - 0.46
   * - None in ``kd_lds`` (array, bias, clock driver)
     - 0.14
     - 0.17

A 10 mV gate offset on one device at a time (a series source in a copy of the
cell) gave 1.0 to 1.2 ps on one edge for each stage-1, stage-2 and stage-4
device and for the final stage, 0.8 ps for stage 3, 0.6 ps for the PMOS
transmission-gate half, and 0.3 ps or less for the other write-path devices
and the local clocks. The kit's threshold mismatch alone, weighted with those
sensitivities, accounts for about 1.9 ps per edge, half of what the samples
show. The rest is the kit's mobility error and its length and width error.
The last two are drawn once an instance (2 nm and 4 nm, whatever the size)
and do not fall with gate area.

Attempts
--------

Each row below is a copy of that cell with one change, 20 samples at tt on the
schematic, and every one was run.

.. list-table:: Sigma per edge (ps) against the change
   :header-rows: 1

   * - Change
     - Rising
     - Falling
   * - None
     - 4.14
     - 4.11
   * - Stages 1 to 4 at 0.18 um length, widths kept in ratio
     - 3.50
     - 3.60
   * - The same, with the write path and weak latch at 0.18 um
     - 3.47
     - 3.55
   * - Cross-coupled inverter pair on ``ga`` and ``gb``, 20 % of the final stage
     - 3.49
     - 3.28
   * - The same pair at 40 %
     - 3.15
     - 2.91
   * - Every device twice as wide
     - 3.12
     - 3.07
   * - Twice as wide, stages 1 and 2 at 0.18 um
     - 2.88
     - 2.78
   * - Stages 1 to 4 at 0.26 um, twice as wide
     - 3.64
     - 3.75
   * - Stage 1 4 times, stage 2 3 times, stages 3 and 4 twice, final 1.5 times as wide, write path twice
     - 2.72
     - 2.71
   * - Every device as two instances of its present size
     - 2.41
     - 2.66
   * - Stages 1 and 2 as four instances, stages 3 and 4 as four instances of half their size, final stage as five PMOS and four NMOS instances, write path as two
     - 1.69
     - 1.98
   * - The same with six instances
     - 1.61
     - 1.52

Wider devices alone helped little, because the length error stays and the
latch node and stage outputs slow down under the larger gates. Longer channels
slowed every edge by as much as they cut the threshold error. Cross-coupling
the outputs fights drivers of 65 um and moved little. Separate instances
average the length and width errors, and four of them for stages 1 to 4 cut
sigma to about 1.8 ps. Six gave only 0.2 ps more for half as much again of
latch-node load, so the cell keeps four.

The cell as adopted (commit ``b88052d`` and after) draws each of stages 1 to 4
as four narrow fingers (``xa1_p`` 7.2 um in four fingers, and so on), and the
write path as single devices of twice the former width. Magic extracts every
finger as its own device, so on the drawn slice each finger carries its own
length, width and threshold error, as the separate instances did. The schematic
gives the fingers of one device a single draw and overstates the spread.

Record on the redrawn slice
---------------------------

The redrawn slice (commit ``0f82fb4``, whose drawing equals that of every
later commit here) was run with ``make skew-mismatch
SKEW_CORNERS=tt SKEW_SAMPLES=100 SKEW_JOBS=3`` and ``make skew-mismatch
SKEW_CORNERS=ss_cold,ff_cold SKEW_SAMPLES=30 SKEW_JOBS=2``. At that commit the
target ran ``signoff sim signoff/kedrin.toml skew``, which then simulated
Magic's own extraction with every finger a device. The target now runs the
slice's configuration, which simulates the same netlist. Both runs shared the
machine with a CI run at higher priority and were stopped before they ended.
The summary was read with ``python3 -m kedrin.skew_records`` on the samples
that had finished, which are seeds 1 to 59 at tt, 1 to 30 at ss_cold with
seed 13 lost (its run was stopped by the bench's time limit while it waited
for the processor, and the script counts it as a miss), and 1 to 8 at
ff_cold. The 100 samples at tt and the full 30 at ff_cold are owed.

.. list-table:: Skew under mismatch on the redrawn, extracted slice
   :header-rows: 1

   * - Corner
     - Samples within 5 ps
     - Rising mean (ps)
     - Rising sigma (ps)
     - Falling mean (ps)
     - Falling sigma (ps)
     - Worst (ps), seed
     - Nominal (ps)
     - Sigma budget (ps)
   * - tt
     - 30 of 59
     - -1.88
     - 1.65
     - +2.16
     - 1.71
     - 6.87, 59
     - 2.01
     - 1.11
   * - ss_cold
     - 0 of 30 (29 read)
     - -2.86
     - 2.73
     - +3.36
     - 2.63
     - 9.94, 28
     - 3.41
     - 0.59
   * - ff_cold
     - 8 of 8
     - +0.27
     - 1.20
     - +0.03
     - 1.15
     - 2.84, 6
     - 0.08
     - 1.82

Sigma per edge fell from 2.92 and 3.06 ps to 1.65 and 1.71 ps at tt, and from
4.88 and 5.14 ps to 2.73 and 2.63 ps at ss_cold, close to what the schematic
attempts predicted. The worst skew of a sample averages 4.96 ps at tt
(6.04 ps before) and 7.75 ps at ss_cold (10.06 ps before). The plan's counts
are still missed, because the nominal skew takes most of the 5 ps. Every edge's
mean sits within 0.2 ps of the nominal run. The final PMOS centres the rise
against the fall between ss_cold and ff_hot_low, and it leaves 2.0 ps at tt and
3.4 ps at ss_cold (``doc/failures/lds_buffer_balance.rst``). With the nominal
at zero, the measured sigma would give about 95 to 98 of 100 samples within 5 ps
at tt, but ss_cold would still need a sigma of 1.85 ps or less. Meeting both
needs the nominal balance of ss_cold against ff_hot_low first, and then about
twice the present gate area or instance count in stages 1 to 4 for ss_cold.
This stays in ``signoff/pending``.

The owed records were run on commit ``931eed2``, whose slice and latch cell
equal those above and whose clock driver has the slice branch of commit
``b988513`` (``doc/failures/segment_timing.rst``), each in its own copy of the
project at normal priority with no other run beside them: ``make
skew-mismatch SKEW_CORNERS=tt SKEW_SAMPLES=100 SKEW_JOBS=4`` and ``make
skew-mismatch SKEW_CORNERS=ff_cold SKEW_SAMPLES=30 SKEW_JOBS=2``. Every
sample was read.

.. list-table:: Skew under mismatch, Magic's netlist of the slice, commit ``931eed2``
   :header-rows: 1

   * - Corner
     - Samples within 5 ps
     - Rising mean (ps)
     - Rising sigma (ps)
     - Falling mean (ps)
     - Falling sigma (ps)
     - Worst (ps), seed
     - Nominal (ps)
     - Sigma budget (ps)
   * - tt
     - 52 of 100
     - -1.90
     - 1.64
     - +2.17
     - 1.69
     - 6.89, 59
     - 2.07
     - 1.09
   * - ff_cold
     - 30 of 30
     - +0.00
     - 1.15
     - +0.17
     - 1.16
     - 3.65, 26
     - 0.25
     - 1.76

At ff_cold the plan's 28 of 30 is met, and its sigma lies within that
corner's budget. At tt the worst skew of a sample averages 4.95 ps (sigma
0.83 ps, 2.91 to 6.89 ps), and 52 of 100 samples are within 5 ps against the
plan's 95: the sigma of 1.64 and 1.69 ps per edge is over the budget of
1.09 ps that the nominal 2.07 ps leaves. The 59 samples at tt above agree
(30 of 59). At ss_cold the 29 samples above stand (0 of 30).

Drawn array, tt and ss_hot
--------------------------

The commands of ``make skew-mismatch SKEW_CORNERS=tt,ss_hot SKEW_SAMPLES=30
SKEW_JOBS=2`` were run on the cells of commit ``6065ff3`` (the slice is
unchanged since), with the layout drawn once before the runs. Every sample
was read, and the gate records of the same runs give the timing table of the
model's mismatch record (``doc/model.rst``, section "Distortion of real
parts").

.. list-table:: Skew under mismatch, Magic's netlist of the slice, cells of ``6065ff3``
   :header-rows: 1

   * - Corner
     - Samples within 5 ps
     - Rising mean (ps)
     - Rising sigma (ps)
     - Falling mean (ps)
     - Falling sigma (ps)
     - Worst (ps), seed
     - Nominal (ps)
     - Sigma budget (ps)
   * - tt
     - 18 of 30
     - −1.84
     - 1.67
     - +2.10
     - 1.66
     - 6.12, 4
     - 2.13
     - 1.06
   * - ss_hot
     - 8 of 30
     - −0.97
     - 2.63
     - +1.40
     - 2.55
     - 7.87, 28
     - 1.40
     - 1.33

This is the first ss_hot record of the present cell. Its sigma per edge,
2.6 ps, is over the 1.33 ps budget, so a part at ss_hot should be expected
at 4.1 to 7.9 ps.
