Corner crossings
================

The four sign-off corners pair process, supply, temperature and the resistor
corner in the ways that stress the rows most. The crossings below pair them the
other ways that the specification's ranges allow. Each block's shortest bench
runs once at each of them, outside CI, with ``make crossings``. The corners are
defined in ``crossings/crossings.toml``, which includes the sign-off
configuration and adds only corners. Every bench prints the same figures as in
sign-off, and the rows are applied as at the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (°C)
     - rppd, MIM
     - Why
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - Low threshold of the switch with the largest full scale, so the outputs
       reach 0.222 V (design review R5)
   * - ss_hot_highres
     - ss
     - 1.08
     - 85
     - wcs
     - Slow transistors with the smallest full scale
   * - ff_cold_lowres
     - ff
     - 1.32
     - 0
     - bcs
     - Fast transistors with the largest full scale
   * - sf_cold, sf_hot
     - sf
     - 1.08
     - 0, 85
     - typical
     - Slow NMOS against fast PMOS in the latch and its buffers
   * - fs_cold, fs_hot
     - fs
     - 1.08
     - 0, 85
     - typical
     - Fast NMOS against slow PMOS

Results
-------

All figures come from one run of ``make crossings`` on the schematic (the MSB
slice without its estimated wire loads, before ``kd_msb_slice`` got its layout
key), with ``kd_lds`` as in commit ``64eea74``. The clock driver's middle and
LSB branches and the middle and binary switches were being changed at the time
of that run, and those changes (commit ``4cdd2c7``) came after it. They do
not touch the slice, its clock branch, the reference loop or the array, but
the latch and skew benches hang on the clock driver, so the crossings of those
two benches are owed a rerun on the final cells.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_low
     - ss_hot_highres
     - ff_cold_lowres
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - ``stability.pm_deg`` (≥ 60)
     - 73.6
     - 77.5
     - 75.1
     -
     -
     -
     -
   * - ``stability.gain_margin_db``
     - 15.7
     - 17.5
     - 11.5
     -
     -
     -
     -
   * - ``startup.settle_us`` (≤ 5)
     - 1.96
     - 3.25
     - 2.48
     -
     -
     -
     -
   * - ``startup.ifs_final_ma``
     - 2.198
     - 1.801
     - 2.235
     -
     -
     -
     -
   * - ``linearity.dnl_lsb``, ``inl_lsb`` (no mismatch)
     - 0.045, 0.042
     - 0.043, 0.039
     - 0.043, 0.043
     -
     -
     -
     -
   * - ``linearity.msb_switch_vth_mv``
     - 360
     - 444
     - 428
     -
     -
     -
     -
   * - ``linearity.msb_switch_margin_mv`` at full scale
     - 119.5
     - 235.7
     - 199.7
     -
     -
     -
     -
   * - ``linearity.msb_source_margin_mv``, ``msb_cascode_margin_mv``
     - 50.3, 98.6
     - 29.1, 69.0
     - 64.5, 336.4
     -
     -
     -
     -
   * - ``skew.skew_ps`` (≤ 5)
     - 0.45
     - 1.04
     - 1.47
     - 2.48
     - 1.75
     - 1.02
     - 2.72
   * - ``skew.cn_excursion_mv``
     - 98.2
     - 74.3
     - 96.8
     - 84.1
     - 88.8
     - 76.1
     - 80.7
   * - ``latch.failed_writes`` (= 0, no mismatch)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``latch.rise_margin_mv``
     - 370
     - 335
     - 451
     - 337
     - 349
     - 328
     - 346

No block stopped working and no row was missed at a crossing, so no crossing
is kept as a row of its own. The switch stays saturated at ff_hot_low with
120 mV to spare, and its threshold (360 mV there, 482 mV at ss_cold in the
``linearity`` bench) lies inside the plan's window of 0.32 to 0.49 V. The
common-node excursion is above the plan's 50 mV at every crossing, as at the
sign-off corners (``signoff/pending``).

Rerun on the final cells
------------------------

``make crossings`` was rerun on commit ``cab284e`` with the extracted slice
(final latch buffer PMOS 52 um). Stability, start-up, linearity and latch
held at every crossing. The skew bench missed at the two sf crossings:
5.96 ps at sf_cold and 5.39 ps at sf_hot. The rising gate led the falling
one by 5.5 to 5.7 ps in every cell. The rising gate's path from the latch node
has three PMOS-driven edges and two NMOS-driven ones, so a fast PMOS against a
slow NMOS moves it early. The schematic slice at sf_cold gave 2.4 ps, so the
wiring roughly doubles this sensitivity.

The final buffer's PMOS was narrowed to centre that skew between the sf and
fs crossings. Scratch copies were run with ``signoff sim crossings/crossings.toml
skew`` at all eleven corners on the extracted slice. At 48 um the worst was
7.07 ps at fs_hot, at 49.6 um 5.26 ps at fs_hot, and at 50.4 um it met
everywhere:

.. list-table::
   :header-rows: 1

   * - Corner
     - skew (ps, ≤ 5)
     - latch failed writes
   * - tt / ss_hot / ss_cold / ff_cold
     - 1.10 / 2.83 / 0.47 / 1.73
     - 0 / 0 / 0 / 0
   * - ff_hot_low / ss_hot_highres / ff_cold_lowres
     - 0.99 / 0.99 / 1.16
     - 0 / 0 / 0
   * - sf_cold / sf_hot / fs_cold / fs_hot
     - 4.77 / 4.14 / 2.81 / 4.40
     - 0 / 0 / 0 / 0

The latch bench in that run took the nominal sample only (``--samples 0``).
``kd_lds`` now has the 50.4 um buffer. In
``doc/failures/sine_extracted_slice.rst`` the first table (the symptom) comes
from the 52 um buffer, and the results from the 50.4 um buffer.

Redrawn slice
-------------

The slice was redrawn with the five-stage buffer, the switch of 28 fingers
and the 2.2 pF reservoir (commit ``144acfe``, whose drawing equals that of
``0f82fb4``). The skew bench ran on the extracted slice with ``signoff sim
crossings/crossings.toml skew`` at the four corners and seven crossings on
commit ``0f82fb4``. ``make crossings`` on commit ``144acfe`` gave the
stability, start-up, linearity and latch rows (schematics). Its own skew runs
gave the same figures at the four sf and fs crossings. At ff_hot_low,
ss_hot_highres and ff_cold_lowres they ran at the lowest priority beside a CI
run and a mismatch record, and the bench's 30-minute limit stopped them with
no figure, so the table takes those three from the ``0f82fb4`` run.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_low
     - ss_hot_highres
     - ff_cold_lowres
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - ``stability.pm_deg`` (≥ 60)
     - 73.4
     - 77.4
     - 74.9
     -
     -
     -
     -
   * - ``startup.settle_us`` (≤ 5)
     - 2.18
     - 3.44
     - 2.63
     -
     -
     -
     -
   * - ``linearity.msb_switch_margin_mv`` at full scale
     - 96.6
     - 213.1
     - 181.7
     -
     -
     -
     -
   * - ``linearity.msb_source_margin_mv``, ``msb_cascode_margin_mv``
     - 93.2, 124.8
     - 68.7, 93.9
     - 101.8, 360.5
     -
     -
     -
     -
   * - ``skew.skew_ps`` (≤ 5), extracted slice
     - 2.85
     - 2.44
     - 0.39
     - 1.56
     - 0.55
     - 1.67
     - 0.98
   * - ``skew.cn_excursion_mv``, extracted slice
     - 37.5
     - 29.9
     - 37.4
     - 33.3
     - 34.8
     - 31.5
     - 32.4
   * - ``latch.failed_writes`` (= 0, no mismatch)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``latch.rise_margin_mv``
     - 386.7
     - 346.0
     - 468.8
     - 364.9
     - 377.2
     - 332.5
     - 346.7

No block stopped working and no row was missed at a crossing. The nominal
skew holds the plan's 3 ps at every crossing, and ss_cold, a sign-off corner,
reads 3.41 ps (``doc/failures/lds_buffer_balance.rst``). The common node
rises at most 37.5 mV, within the plan's 50 mV everywhere.

Commit ``b988513`` changed the slice's clock branch in ``kd_clkdrv``, which the
skew bench includes (``doc/failures/segment_timing.rst``); the latch cell and
the slice did not change. The skew bench was run again at the seven
crossings on Magic's netlist of the slice (``signoff sim
crossings/crossings.toml skew`` on a copy of commit ``931eed2`` with the
``extracted`` key removed, which equals ``b988513`` in every circuit):

.. list-table::
   :header-rows: 1

   * - Figure, commit ``b988513``
     - ff_hot_low
     - ss_hot_highres
     - ff_cold_lowres
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - ``skew.skew_ps`` (≤ 5)
     - 2.62
     - 2.59
     - 0.34
     - 1.77
     - 0.67
     - 1.69
     - 0.92
   * - ``skew.cn_excursion_mv``
     - 37.6
     - 30.0
     - 37.6
     - 33.4
     - 35.0
     - 31.5
     - 32.6
   * - ``latch.failed_writes`` (= 0, no mismatch)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``latch.rise_margin_mv``
     - 386.9
     - 348.5
     - 469.3
     - 365.4
     - 378.1
     - 332.6
     - 347.6

The latch bench, which also hangs on the clock driver, ran at the same
crossings with ``signoff sim crossings/crossings.toml latch --samples 0``
in the same copy. The nominal skew stays within 3 ps and the common node
within 50 mV at every crossing. At the sign-off corners the skew bench on
Magic's netlist gives 2.07 ps at tt and 3.42 ps at ss_cold. The stability,
start-up and linearity crossings were not run again: their benches run no
clock, and this commit changed only the clock driver and the switches'
gate-side devices, which carry no current at rest. The switch keeps
96.6 mV of saturation margin at ff_hot_low, and its threshold (368 mV there)
lies inside the plan's window of 0.32 to 0.49 V.
