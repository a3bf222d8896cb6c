Switch-gate skew under mismatch
===============================

The ``skew`` row is judged on the nominal extracted slice, where it gives
about 2 ps at every corner. A mismatch run of the same bench at tt,
``signoff sim signoff/kedrin.toml skew --corner tt --samples 30 -j 3`` on the
extracted slice, was stopped by its own 30-minute time-out after 27 of its 30
samples, so the figures below are from those 27 samples (seeds 1 to 27). The
worst skew of each sample, over the seven MSB cells and both data edges, was
4.4 to 9.3 ps, with a mean of 7.1 ps and a standard deviation of 1.3 ps. The
signed worst figure has a mean of 0.4 ps and a standard deviation of 7.3 ps,
so the nominal design is centred and the spread is random.

The cause is the threshold mismatch of the small devices in the write path and
the first two buffer stages (1.5 to 5.4 um wide at minimum length), whose
edges are slow enough that a few millivolts of threshold move a crossing by a
picosecond. Each cell draws its own sample, and the figure is the worst of
seven cells and two edges, so it sits near 2.5 sigma of one cell.

This is open. The specification's row is met as written, but a designer using
the slice should expect 5 to 9 ps in a given part. Reducing it needs the write
path and the first two stages drawn longer and wider (sigma of the threshold
falls with the square root of the gate area) at the cost of clock and data
load, and a mismatch run of the skew bench at each corner after every change.
