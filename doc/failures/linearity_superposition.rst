Linearity by superposition of cell currents
===========================================

The first linearity bench swept the code in half steps over 2047 DC points
and took 15 to 19 s of CPU a sample, against a budget of 10 s (see "Slow code
sweep in the linearity bench"). With its fault rerun, the 100 samples at
ss_hot were too long for CI. The bench now reads each cell's current and sums
them for each code instead.

Each cell reaches IOUTA through its own 0 V source. The IOUTA load is the
real 100 ohm resistor with a source in series that is 0 V at the operating
point. The deck runs three analyses:

#. An operating point with every cell steered to IOUTA on the real load. It
   gives full scale, the bias voltages and the saturation margins.
#. A DC sweep of the series source from -0.27 to 0.02 V in 5 mV steps with
   every cell steered to IOUTA. IOUTA then covers about -0.05 to 0.24 V, and
   each ammeter gives that cell's current against the output voltage.
#. The same sweep from -0.02 to 0.27 V with every cell steered to IOUTB. It
   gives each cell's leakage into IOUTA through its off switch.

For each code, ``kedrin.measure.linearity.code_levels`` solves
V = 100 ohm x I(V), where I(V) is the sum of the steered cells' currents and
the other cells' leakage at V, interpolated linearly between the sweep
points. The output conductance makes each iteration step tiny, so it settles
in a few iterations. The bench fails if a code's output leaves either sweep,
or if the sum at code 1023 misses the full scale of the operating point by
more than 0.1 LSB. That is the size of Newton's tolerance on the output
(``reltol=1e-4`` of 0.22 V), and the two have differed by up to 0.01 LSB.

Note that the on currents are read with IOUTB near 0 V and the leakage with
IOUTB at full scale. This moves only the current of switches that are off,
about 6 nA in all at code 0 (0.003 LSB).

Comparison
----------

Both benches ran at ss_hot on the schematic with the same three seeds
(``signoff sim signoff/kedrin.toml linearity --corner ss_hot --samples 3``),
one after the other on the same cells. The code sweep ran from a copy of the
project with the earlier bench.

.. list-table::
   :header-rows: 1

   * - Seed
     - DNL (LSB), sweep
     - DNL (LSB), superposition
     - INL (LSB), sweep
     - INL (LSB), superposition
     - Full scale (mA)
   * - 1
     - 0.2677
     - 0.2678
     - 0.1948
     - 0.1947
     - 2.2225
   * - 2
     - 0.2038
     - 0.2038
     - 0.2848
     - 0.2848
     - 2.1975
   * - 3
     - 0.1746
     - 0.1746
     - 0.1868
     - 0.1868
     - 2.1974

The two level curves differ by at most 0.00006 LSB at any code, and the worst
DNL and INL fall on the same codes. The replica current, VBP, VBC and the four
saturation margins are the same to every printed digit, because both take
them from the same full-scale operating point.

The code sweep took 115 s of CPU for the three samples and the superposition
9.6 s, including the sign-off command's own work, so a sample now takes about
3 s instead of 38 s. The machine was shared while both ran, so the absolute
times are high, but the two ran under the same load.
