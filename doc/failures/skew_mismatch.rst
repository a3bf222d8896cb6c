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
