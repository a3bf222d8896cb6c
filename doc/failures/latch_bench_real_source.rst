Latch bench CPU time with the real MSB source
=============================================

The latch bench fed its switch from an ideal 250.2 uA source. It now feeds it
from MSB cell 0 of ``kd_array``, biased by ``kd_refamp`` and ``kd_casbias``
from VREF = 0.3 V through 1 kohm, as the skew bench does, with the other 24
cells steered to the outputs. The array and bias add about 180 devices and
590 equations, so one Newton iteration costs about four times as much.

To pay for it, the bench writes four times of each polarity instead of eight,
saves only the five vectors that the post script reads, and starts from an
operating point that Newton reaches directly (see "Latch bench operating
point"). The transient ends at 40.2 ns, just after the eighth write phase
closes. The bias needs no settling time, because the operating point is its
DC state and the clock starts from rest.

The table compares the two benches at ss_cold, sample 1, on the schematic.
Both decks ran at once on the same shared machine, so the CPU times compare
with each other but are higher than on an idle machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Newton iterations
     - CPU (s)
   * - Ideal source, eight writes of each polarity
     - 24,786
     - 18.6
   * - Array and bias, four writes of each polarity
     - 11,450
     - 34.0

The bench is therefore about 1.8 times slower a sample than before, where the
plan's budget is 5 s. Over the 400 samples in CI it takes about 3.8 CPU-hours.
Looser time-step control was tried and not kept: ``reltol=1e-3`` or
``trtol=20`` halved the iterations or better, but moved the rising-node margin
from 181 mV to between 208 and 271 mV. A maximum step above 100 ps saved 3 %
of the iterations.

In the first CI run with the transmission-gate latch, the 400 latch runs took
about 60 CPU-seconds each while the four sine runs held half of the machine,
and they and the sine runs together set the length of CI. The bench now
writes twice of each polarity and stops at 20.2 ns, just after the fourth
write phase closes, which halves its CPU time again. Two samples at each of
ss_cold and ss_hot then gave no failed write and a rising-node margin of 329
to 331 mV at ss_hot (``signoff sim signoff/kedrin.toml latch --corner
ss_cold,ss_hot --samples 2``, schematic).
