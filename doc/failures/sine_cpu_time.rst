Sine bench CPU time
===================

The first ``sine`` run of the whole DAC at tt did not finish within the
bench's 20 minutes. The DAC holds about 1,300 PSP transistors, and every
Newton iteration costs about 6.4 ms of one core. A 40 ns piece of the record
took 145 s with the sign-off options (sparse solver, reltol 1e-4, 40 ps
largest step), which puts the 692 ns record near 42 minutes.

The deck now sets ``.option klu reltol=1e-3`` and a 100 ps largest step. Two
scratch runs of the whole record at tt, with an earlier ``kd_lds`` sizing and
otherwise the same circuit, compare the two tolerances:

.. list-table::
   :header-rows: 1

   * - Solver, reltol
     - CPU (s)
     - SFDR (dBc)
     - SNDR (dB)
     - HD2 single-ended (dBc)
     - Power (mW)
   * - KLU, 1e-4
     - 1966
     - 60.03
     - 52.10
     - −58.35
     - 4.267
   * - KLU, 1e-3
     - 1007
     - 59.84
     - 51.91
     - −60.30
     - 4.263

SFDR, SNDR and power agree within 0.2 dB and 0.1 %, so the looser tolerance
stands for the rows. Single-ended HD2 moves by 2 dB, which is most of the
3 dB that the model's agreement goal allows, so the model comparison must be
made against a run at reltol 1e-4 or the difference carried in its error.
A run at one corner still takes about 16 minutes of CPU, over the 10 minutes
planned, and the bench's limit is 30 minutes.

With the transmission-gate latch and the extracted slice, one sine run takes
30 to 40 minutes at each corner when eight runs share the eight cores of a CI
machine, so the bench's time limit is now 60 minutes. The comparison of the
two tolerances was meant to be repeated at the worst corner with the slice
extracted. A run at ss_hot with ``reltol=1e-4`` (KLU kept), from the deck
that signoff wrote for the sine at ss_hot, was started once and stopped
before it finished, to leave the cores to a whole sign-off run.

The comparison was then made on commit ``28d8ba9`` with the slice extracted,
in two scratch copies of the project that differ only in the deck's
``.option`` line, each corner a run of ``signoff sim signoff/kedrin.toml sine
--corner C -j 1``, six to eight runs sharing the eight cores. Figures are
read with the fixed spectrum (``doc/failures/sine_extracted_slice.rst``):

.. list-table::
   :header-rows: 1

   * - Corner, reltol
     - Elapsed (s)
     - SFDR (dBc)
     - SNDR (dB)
     - HD2 single-ended (dBc)
   * - tt, 1e-3
     - 1903
     - 71.26
     - 62.51
     - −62.60
   * - tt, 1e-4
     - 3736
     - 71.24
     - 62.65
     - −62.51
   * - ss_cold, 1e-3
     - 1979
     - 68.82
     - 59.91
     - −63.21
   * - ss_cold, 1e-4
     - 3820
     - 69.25
     - 60.14
     - −63.09

The tighter tolerance moves the rows by at most 0.43 dB and doubles the time,
and the rows keep more than 9 dB of margin, so the bench stays at 1e-3.

A profile of the present circuit: the deck that signoff wrote for the sine at
tt on commit ``cab284e`` was cut to 60 ns in a scratch copy and run with
ngspice's ``rusage all``, once with the extracted slice and once with its
schematic. The extracted slice took 230 s, of which 207 s was matrix load (the
PSP devices' evaluation) and 9 s factoring and solving. The schematic slice
took 189 s. Magic extracts each finger as a device of its own, so the slice
grows from 308 to 658 transistors and the DAC to about 1,850. The steps are
short only in about 1 ns after each clock and data edge, and the 100 ps
largest step holds between them. A whole record took 56 to 59 minutes a
corner (``signoff sim sine``, one corner a run, four at once). On commit
``28d8ba9`` the 1e-3 runs of the comparison above took 32 and 33 minutes,
and the ss_hot and ff_cold runs of the same batch 29 and 30 minutes. The
bench's limit stays 100 minutes. Cutting the time needs fewer device
evaluations, not another solver, and no change has been tried yet.

The SFDR and SNDR figures of the first tolerance comparison (the earlier
``kd_lds`` sizing) were read from
64 points a sample, before the spectrum was fixed to integrate the
simulator's points exactly (``doc/failures/sine_extracted_slice.rst``).

CI with the model, decoder and flow benches (commit ``fe32b06``) took 34.5
minutes on 8 cores, of which the whole DAC's rows took 1818 s. The four sine
runs set that time. The model bench runs the steps deck on the whole DAC at
tt only, and the decoder and flow benches take about a minute together.

Redrawn slice
-------------

The redrawn slice has four-finger buffer stages, a final stage of 28 fingers
and switches of 28 fingers, and Magic's netlist of it holds 1,414 transistors
against the schematic's 336. In the CI run of commit ``144acfe`` (``.ci/run``
in a fresh clone, beside two mismatch records at the lowest priority) every
sine corner had used 55 CPU-minutes after 61 minutes and none had finished,
against 29 to 59 minutes a corner before. The model bench's steps run on the
whole DAC hit that bench's 10-minute limit, and the run was stopped. The
fingers of one device lie in parallel between the same nets, so the whole
DAC's configuration now takes Magic's netlist with the fingers of each device
joined again (``layout/merge_fingers.py``, run by ``make layout``): 336
transistors, every one of Magic's 1,164 capacitors and every net kept, through
signoff's ``extracted`` key, which requires the netlist to match the
schematic. The slice's own configuration and the skew mismatch record keep
Magic's netlist, because there each finger draws its own mismatch.

The joined netlist is not exactly equal to the split one. The kit's model
treats a device of many fingers with its finger count, where Magic's split
gives every finger the geometry of a lone device. On commit ``6c14315`` the
skew bench reads 0.57, 1.42, 0.44 and 0.59 ps at tt, ss_hot, ss_cold and
ff_cold with the joined netlist, against 2.01, 1.48, 3.41 and 0.08 ps with
Magic's, and the clock reaches the gates about 33 ps earlier at tt. Both hold
the 5 ps row, and the row of the slice's configuration is judged on Magic's
netlist. In the CI run of commit ``f2c9f41`` (``.ci/run`` in a fresh clone,
nothing else on the machine) the four sine corners ran at once, one core each,
beside the other benches, and took 23, 23, 25 and 24 minutes at tt, ss_hot,
ss_cold and ff_cold, read from their run folders' file times; the whole CI
run took 31.4 minutes on 8 cores. A sine at tt alone took 26.3 CPU-minutes
(``signoff sim signoff/kedrin.toml sine --corner tt`` on commit ``b988513``,
beside six mismatch samples).
