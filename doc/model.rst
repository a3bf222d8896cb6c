Behavioural model
=================

The model in ``kedrin/model/`` computes the DAC's output currents from four
block simulations at one corner. You use it for records that are too long
for a transistor simulation, such as many mismatch samples, many tone
frequencies or long multitone records. Output A carries::

    i_A(t) = sum_k I_k (1 + e_k) [a_k(t) + r_k(t) s_k(t)]
             - d/dt Q_A(x_A(t), v_A(t)) - J_A(x_A(t), v_A(t)) + n_A(t)

and output B the same with a and b exchanged and s_k replaced by 1 - s_k. The
sum runs over the 25 cells (7 MSB cells of 128 LSB, 15 middle cells of 8 LSB,
and the 4, 2 and 1 LSB cells). The ramps of a turn at the clock edge t_n are
centred on::

    turn to IOUTA:  a_k at t_n + on + skew / 2 + da_on_k  - g (v_B(t_n) - v_mid)
                    b_k at t_n + off - skew / 2 + db_off_k - g (v_B(t_n) - v_mid)
    turn to IOUTB:  a_k at t_n + off + skew / 2 + da_off_k - g (v_A(t_n) - v_mid)
                    b_k at t_n + on - skew / 2 + db_on_k  - g (v_A(t_n) - v_mid)

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Term
     - Meaning
     - Block simulation
   * - I_k
     - Current of cell k into IOUTA held at 0 V, with every systematic
       error of the array and its bias
     - Cell currents
   * - e_k
     - Relative error drawn for cell k. It is 0 in the ``model`` bench and
       the tone records, and drawn from the kit's matching in the mismatch
       records.
     - None (kit's matching)
   * - da_on_k, db_off_k, da_off_k, db_on_k
     - Shift of each of the cell's four switch edges. They are 0 in the
       ``model`` bench and drawn in the record of parts.
     - None (``skew`` and ``steps`` mismatch samples)
   * - g
     - Charge transfer of a segment, C_n kappa / I_k. A cell's common node
       settles at a level that follows the output it is steered to, so each
       turn moves the charge C_n kappa (v_F − v_mid) from the output F that
       it leaves to the output that it joins, beyond what Q_A holds. v_F is
       F's settled voltage before the edge and v_mid half the swing.
     - Steps at three held codes
   * - a_k, b_k
     - Shares of the cell's current that its IOUTA and IOUTB switches pass.
       Each moves as a ramp of width w centred on the launching clock edge
       plus the segment's on or off delay, the IOUTA side plus half the
       true-to-complement skew and the IOUTB side minus half.
     - Steps
   * - r_k
     - The share held back on the cell's common node while both switches
       are partly off, h_k = 1 − a_k − b_k, low-passed with the return time
       and returned to the side that the cell turns to (s_k is 1 from the
       start of a turn to IOUTA, 0 from the start of a turn to IOUTB)
     - Steps
   * - Q_A, J_A
     - Integrals from 0 V of the output capacitance and conductance over code
       share x_A and load voltage v_A, taken bin by bin at the bin's own
       frequency
     - Admittance
   * - n_A
     - Output noise current drawn from the ``.noise`` density
     - Noise

Each cell's current is independent of the others, so the model holds no
coupling between cells through the bias lines VBP and VBC during a
transition. The coupling from one output to the other through the cells is
left out too: an AC run at every code reads at most 4.3 fF of it at
10.94 MHz, about −100 dBc of HD3 (``doc/failures/model_band_hd3.rst``).

Block simulations
-----------------

The ``model`` bench (``python3 -m kedrin.model.bench``, a command bench in
``signoff/kedrin.toml``) runs four simulations at the corner and writes
every parameter to ``model_parameters.json`` in its run folder.
``kedrin.model.bench.load(path)`` reads that file back.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Circuit and analysis
     - Gives
   * - Cell currents
     - Array, reference amplifier and cascode bias with the switches at code
       1023, each cell into IOUTA through its own ammeter, ``.op``
     - I_k, and gm/I of one source unit of each segment
   * - Admittance
     - Array, reference amplifier and cascode bias with the two slices as
       the whole DAC has them (extracted, fingers joined), data and clocks
       held and every switch gate forced to the code, IOUTA on a source, at
       codes 0 to 1023 in 9 steps and 0 to 0.25 V in 6 steps, ``.ac`` at
       1 Hz, at 10.94, 21.88 and 32.81 MHz and at 65.6, 131.3, 196.9 and
       262.5 MHz
     - Q_A and J_A
   * - Noise
     - As the cell currents block, with the schematic switches at code 512
       on noiseless 100 Ω and 2 pF loads, ``.noise`` from 1 kHz to 100 MHz
     - n_A, referred to output current through the load and the DAC's own
       capacitance
   * - Steps
     - ``benches/steps.sp`` on the whole DAC, with the switch array and clock
       driver extracted, one cell of each segment stepped about held code
       450, and again about held codes 2 and 882
     - Delays, skew, edge width and return time of each segment from code
       450, and g from the differential step centroids of all three less
       those of the model playing the same cell states

Noise figures are estimates. ngspice has no periodic noise analysis, so the
noise block is a ``.noise`` run of a clocked circuit held at one code, and
every SNDR and 20-tone SFDR of the model includes that estimate.

The admittance table covers DC to 262.5 MHz, the third harmonic of a 90 MHz
tone before it folds back. Between its frequencies each bin takes the
table's values interpolated linearly to its own frequency.

Running the model
-----------------

You run the bench at one corner with::

    signoff sim signoff/kedrin.toml model --corner tt --out DIR -j 1

Its run folder is ``DIR/spec/model/tt/``, and the steps at the held codes 2
and 882 run in its folders ``steps_2`` and ``steps_882``. ``make
model-records`` runs it once at the four corners into
``build/records/model`` (``-j 2``) and keeps that run for the other records.
The figures below are from ``signoff sim signoff/kedrin.toml model --corner
tt,ss_hot,ss_cold,ff_cold -j 4 --out build/records/model``, the bench of
``make model-records``, run with the model and bench code of commit
``c684d6a``. It took about 20 minutes a corner, four at once beside other
runs, most of it in the admittance block's 54 operating points on the drawn
slices.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - HD2, IOUTA alone (``hd2_se_dbc``, dBc)
     - −57.98
     - −57.95
     - −58.06
     - −57.54
   * - SFDR, differential (``sfdr_dbc``, dBc)
     - 70.49
     - 70.64
     - 70.90
     - 70.54
   * - HD2, differential (``hd2_dbc``, dBc)
     - −89.08
     - −89.94
     - −89.31
     - −89.16
   * - SNDR, differential (``sndr_db``, dB)
     - 61.71
     - 61.85
     - 61.93
     - 61.67
   * - SFDR of 20 tones (``sfdr_20tone_db``, dB)
     - 61.95
     - 61.12
     - 61.99
     - 62.36
   * - Worst DNL and INL (LSB)
     - 0.04, 0.04
     - 0.03, 0.03
     - 0.03, 0.03
     - 0.04, 0.04
   * - Full scale (mA)
     - 2.0047
     - 2.2006
     - 2.2331
     - 1.8305
   * - Charge transfer g of the MSB, middle, 4 LSB and 1 LSB cells (ps/V)
     - 151.1, 140.3, 235.5, 144.5
     - 136.3, 127.8, 203.8, 104.0
     - 139.0, 129.4, 215.7, 130.9
     - 144.8, 143.3, 269.6, 181.5
   * - Output noise current, 1 kHz to 100 MHz (nA rms, estimate)
     - 247.2
     - 285.8
     - 264.8
     - 222.9

The sine record is the sign-off one (128 samples, 7 cycles at 200 MS/s,
10.94 MHz), with 1000 points a sample. These bench figures include the noise
estimate, which sets the differential HD2 near −89 dBc. Without it the
nominal differential HD2 is about −101 dBc at tt, and the records below leave
it out, because the transistor runs have no noise.

Single-ended HD2
----------------

The switches that are on add capacitance at the output, and that capacitance
grows with the code and with the output voltage. At tt, at the tone, it is
1.21 pF at code 0 and 0 V and 1.78 pF at code 1023 and 0.25 V on the drawn
slices. Each transition therefore moves a common-mode charge that follows the
change of x(1−x), where x is the share of full scale steered to IOUTA. The
single-ended HD2 is wholly common-mode, and it cancels in the differential
output.

The admittance block used to hold the schematic switches at each code. On
them the capacitance read 1.01 pF at code 0 and 1.54 pF at code 1023 (both
at 0.1 V), against 1.23 and 1.57 pF on the drawn slices, which add the
outputs' wiring and the drawn drains and move less with the code. With the
schematic switches the model read the single-ended HD2 2.06 dB stronger than
the transistors at tt (CI run of commit ``f3c692a``), and on the drawn slices
it reads it 1.74 dB weaker. Both stand within the 3 dB goal.

Agreement with the transistors
------------------------------

The transistor figures are the single-ended HD2 of the ``sine`` bench in the
CI run of commit ``f3c692a``, whose circuit is unchanged since. The model
figures are those of the bench above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model ``hd2_se_dbc`` (dBc)
     - Transistors, single-ended HD2 (dBc)
     - Model weaker by (dB)
   * - tt
     - −57.98
     - −56.24
     - 1.74
   * - ss_hot
     - −57.95
     - −56.67
     - 1.28
   * - ss_cold
     - −58.06
     - −56.58
     - 1.48
   * - ff_cold
     - −57.54
     - −55.69
     - 1.85

The model holds the 3 dB goal at every corner but misses the plan's aim of
1 dB by 0.28 to 0.85 dB. Three attempts are recorded: the schematic switches
in the admittance block (2.06 dB stronger at tt), the drawn slices (1.74 dB
weaker) and the charge transfer, which leaves the single-ended HD2 within
0.01 dB. The aim stays in ``signoff/pending`` as ``model_hd2_se_1db``.

Distortion of real parts
------------------------

The nominal DAC is symmetric, so its differential HD2 sits near −101 dBc in
the model and −110 dBc on transistors at tt. In a part each cell's current
and each of its four switch edges carry their own errors, and these set the
differential HD2 that harmonic imaging listens to.

Timing errors
~~~~~~~~~~~~~

Each cell draws its four switch edges (a_on and b_off of a turn to IOUTA,
a_off and b_on of a turn to IOUTB) from one covariance matrix for its segment
and corner, so that the edges of a cell move together as they do on
transistors. The skew of a turn is the difference of its two edges, and the
turn's delay is their mean.

- MSB cells: the gate crossings of the ``skew`` bench's 30 mismatch samples a
  corner on Magic's netlist of the slice, each cell's edges taken about the
  mean of the seven cells of its sample (``make skew-mismatch
  SKEW_CORNERS=tt,ss_hot``, cells of commit ``6065ff3``,
  ``doc/failures/skew_mismatch.rst``).
- Middle and binary cells: the ``steps`` bench's lag of each stepped cell's
  differential step centroid behind MSB cell 0 over 20 mismatch samples a
  corner, on the whole DAC with the switch array extracted (``make
  steps-mismatch``, cells of commit ``6065ff3``). The MSB cell's own variance,
  from the skew records, is taken out of the lag's, and the MSB matrix is
  scaled to what is left. The 2 LSB cell, which the bench does not step,
  takes the mean of its neighbours.

``make model-timing`` prints the table that ``kedrin/model/parts.py`` holds.

.. list-table:: Sigma of a cell's edges about its segment's mean (ps)
   :header-rows: 1

   * - Segment
     - tt: a_on, b_off, a_off, b_on
     - ss_hot: a_on, b_off, a_off, b_on
   * - MSB
     - 2.90, 2.55, 2.55, 2.72
     - 5.24, 4.72, 4.63, 4.94
   * - Middle
     - 7.80, 6.85, 6.85, 7.31
     - 9.14, 8.23, 8.08, 8.61
   * - 4 LSB
     - 15.83, 13.91, 13.91, 14.84
     - 15.70, 14.14, 13.88, 14.80
   * - 1 LSB
     - 23.58, 20.71, 20.71, 22.10
     - 20.30, 18.28, 17.94, 19.14

On the MSB cells the skew of a turn has a sigma of 1.59 ps (to IOUTA) and
1.68 ps (to IOUTB) at tt, and the turn delay's difference between the two
directions 1.16 ps, because most of a cell's error moves all four edges
together. The lags of the small cells are wide: the 1 LSB cell's turn to
IOUTA spreads by 27.9 ps at tt. Part of that may be the reading of a 2 µA
step's centroid on a 2 mA output at the bench's tolerance, which no run here
has checked, so the binary cells' timing is, if anything, drawn too wide.

Model record of parts
~~~~~~~~~~~~~~~~~~~~~

``make model-mismatch`` plays the sign-off sine record on 1000 fixed-seed
parts at tt and at ss_hot from the model bench's parameters above (seed 1,
four workers, noise left out). Each part draws every cell's current error
from the kit's matching, as in the linearity record below, and its timing
errors from the table. Four variants of every part are played: its current
errors alone, the skew part of its edges alone, the delay part alone, and
all of them. The record reuses the nominal record's admittance current for
every part, and on the first four parts the full computation moves no figure
by more than 0.25 dB. The 95th percentile is the level that 95 % of parts
stay under for HD2 and HD3, and that 95 % exceed for SFDR. The figures below
are from ``make model-mismatch`` on commit ``b7360c1``, which took about two
minutes a corner.

.. list-table:: Differential HD2 of 1000 parts (dBc): median, 95th percentile, worst
   :header-rows: 1

   * - Errors
     - tt
     - ss_hot
   * - None (nominal)
     - −100.93
     - −107.80
   * - Current only
     - −82.41, −73.25, −69.06
     - −83.22, −74.44, −69.53
   * - Skew only
     - −95.79, −89.96, −85.98
     - −93.37, −86.88, −82.94
   * - Turn delay only
     - −87.64, −79.21, −74.68
     - −83.33, −74.20, −70.16
   * - All
     - −80.29, −72.85, −68.75
     - −78.64, −72.22, −68.26

.. list-table:: Other figures of the same parts, all errors (dBc): median, 95th percentile, worst
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - HD3, differential
     - −70.36, −67.45, −66.12
     - −70.14, −67.14, −65.22
   * - SFDR, differential
     - 70.32, 67.45, 66.12
     - 70.11, 67.14, 65.22
   * - HD2, IOUTA alone
     - −57.71, −57.11, −56.60
     - −57.73, −56.70, −55.89

At tt the median part's differential HD2 of −80.29 dBc sits 20.6 dB above
the nominal model's −100.93 dBc, and the 95th percentile of −72.85 dBc sits
28.1 dB above it. The cells' current errors set both: alone they give
−82.41 and −73.25 dBc, against −87.64 and −79.21 dBc for the turn delays and
−95.79 and −89.96 dBc for the skews. The plan's target of a median at most
−80 dBc is met by 0.29 dB, and its 95th percentile of at most −75 dBc is
missed by 2.15 dB. At ss_hot the current errors alone give −83.22 and
−74.44 dBc, as the design review's estimate for the MSB source currents
(−83.5 and −74.2 dBc), and the turn delays, whose sigma is twice that of tt
on the MSB cells, come level with them at the 95th percentile (−74.20 dBc).
The lever for the current term is the array's gate area, which is taken when
the array is drawn. The skew of a turn reaches the differential output only
through the charge that the common node holds back, and only its part common
to both turns makes even harmonics, so it stays 7 to 17 dB below the other
terms. HD3 and SFDR move by about 3 dB at the 95th percentile, and the
single-ended HD2 by less than 1 dB.

Transistor samples paired with the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sine-mismatch`` runs ``signoff sim signoff/kedrin.toml sine --corner
tt --samples 4 -j 5``, the whole DAC in transistors with the switch array and
clock driver extracted (fingers joined), seeds 1 to 4 and the nominal run.
It fits each run's 25 cell currents from its own 128 settled output levels,
read 0.3 ns before the end of every sample on both outputs (256 equations of
rank 25), and plays the model with that run's fitted currents as its current
errors and no timing errors. On the nominal run the fit leaves 0.116 LSB rms
and 0.333 LSB at worst, and its MSB and middle cells agree with the model
bench's cell currents within 0.08 % on average. The simulations ran on the
cells of commit ``6065ff3`` and the summary on commit ``b7360c1``.

.. list-table:: Transistors and the paired model at tt (dBc)
   :header-rows: 1

   * - Run
     - HD2 differential, transistors
     - HD2 differential, model
     - HD3, transistors / model
     - SFDR, transistors / model
     - SNDR (dB), transistors / model
   * - Nominal
     - −110.45
     - −100.93
     - −70.88 / −70.39
     - 70.88 / 70.39
     - 62.00 / 62.09
   * - Seed 1
     - −72.63
     - −73.12
     - −69.67 / −69.50
     - 69.67 / 69.50
     - 61.40 / 61.50
   * - Seed 2
     - −83.80
     - −92.87
     - −67.87 / −67.76
     - 67.87 / 67.76
     - 61.17 / 61.56
   * - Seed 3
     - −95.10
     - −94.84
     - −71.48 / −70.49
     - 71.02 / 70.49
     - 61.83 / 62.13
   * - Seed 4
     - −82.09
     - −80.32
     - −69.76 / −68.40
     - 69.76 / 68.40
     - 61.55 / 61.67

In three of the four parts the cells' currents alone give the transistors'
differential HD2 within 1.8 dB, so the current term sets it there, as the
record of parts says. In the part of seed 2 the currents give −92.87 dBc
and the transistors −83.80 dBc: there another term, which the model draws
as the turn delays, sets it. The model's HD3 and SFDR follow each part within
1.4 dB. The nominal differential HD2 of both lies far below any part's.

SFDR and distortion across the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sine-sweep`` plays the full-scale 128-sample tone at 3, 13 and 31
cycles (4.69, 20.31 and 48.44 MHz) at tt on the whole DAC with the switch
array and clock driver extracted (fingers joined), each on a copy of the
project whose ``kedrin/sine.py`` differs only in its cycles, and takes the
7-cycle record from the nominal run of ``make sine-mismatch``. The model
plays the same records from its tt parameters with its noise left out. The
own spur is the largest bin of the output's spectrum less the ideal codes'
spectrum of the same record, scaled and delayed to the fundamental. The
simulations ran on the cells of commit ``6065ff3`` and the summary on
commit ``b7360c1``.

.. list-table:: Transistors and model at tt (dBc), differential unless named
   :header-rows: 1

   * - Tone (MHz)
     - SFDR, transistors / model
     - HD2
     - HD3
     - Own spur (bin)
     - HD2, IOUTA alone
     - SFDR of the ideal codes
   * - 4.69
     - 71.11 / 71.51
     - −119.22 / −105.46
     - −73.93 / −73.09
     - −72.93 / −71.99 (9)
     - −62.89 / −64.32
     - 71.91
   * - 10.94
     - 70.88 / 70.39
     - −110.45 / −100.93
     - −70.88 / −70.39
     - −70.51 / −69.78 (21)
     - −56.24 / −57.77
     - 71.04
   * - 20.31
     - 65.36 / 64.95
     - −104.66 / −96.05
     - −65.36 / −64.95
     - −65.22 / −64.67 (39)
     - −51.82 / −53.00
     - 70.73
   * - 48.44
     - 59.60 / 58.78
     - −105.27 / −90.37
     - −59.60 / −58.78
     - −59.75 / −58.90 (35)
     - −48.36 / −48.47
     - 70.36

The DAC's own largest spur is its third harmonic at every tone (bins 9, 21,
39 and 35 are 3, 7, 13 and 31 cycles times three, folded). The HD3 grows
from −70.88 to −59.60 dBc between 10.94 and 48.44 MHz, about 5.3 dB an
octave, from the charge that each turn moves on the common node
(``doc/failures/model_band_hd3.rst``). Above
about 15 MHz it, not the record's quantization, sets the SFDR. The model
reads the HD3 0.41 to 0.84 dB stronger and the own spur 0.55 to 0.95 dB
stronger than the transistors, and the single-ended HD2 0.12 to 1.53 dB
weaker. Its differential HD2 stays 8.6 to 14.9 dB above the transistors', both
far below every part's. The model's charge transfer was fitted from the
steps at three held codes, not on any tone, so the agreement at 4.69, 20.31
and 48.44 MHz is on tones it was not fitted on, and its SFDR at 48.44 MHz is
0.82 dB from the transistors'. The plan's differential SFDR of at least
60 dBc up to 50 MHz is missed at 48.44 MHz by 0.40 dB on transistors, and
stands in ``signoff/pending`` as ``band_sfdr``.

.. image:: plots/band_tt.png

The curve is drawn by ``kedrin/sine_records.py`` in ``make sine-sweep``. Its
line is the model at every odd number of cycles of the 128-sample record up
to 57 (89.1 MHz), harmonics folded below 100 MHz, and its triangles the
published 12-bit DAC's differential SFDR at 125 MS/s, from Table 1 of
Mercer and Singer, "12-b 125 MSPS CMOS D/A Designed For Spectral
Performance": 72, 70, 65, 60 and 54 dBc at 1, 5, 10, 25 and 39 MHz.

Two tones
~~~~~~~~~

``make model-twotone`` plays two tones at bins 8 and 9 of a 128-sample
record (12.50 and 14.06 MHz), each at half of full scale (255.75 codes about
mid-scale, codes 3 to 1012), on the nominal model at the four corners, noise
left out. The third-order products at bins 7 and 10 and the largest spur are
given against one tone, as the published two-tone rows are (on commit
``b7360c1``).

.. list-table:: Two tones, differential (dBc)
   :header-rows: 1

   * - Record
     - IM3 at bin 7
     - IM3 at bin 10
     - Largest spur (bin)
   * - Ideal codes, held
     - −78.49
     - −75.26
     - −68.66 (13)
   * - Model, tt
     - −82.77
     - −78.34
     - −68.58 (13)
   * - Model, ss_hot
     - −82.49
     - −78.40
     - −68.64 (13)
   * - Model, ss_cold
     - −83.59
     - −79.20
     - −68.70 (13)
   * - Model, ff_cold
     - −81.45
     - −77.46
     - −68.61 (13)

Bin 8 divides 128, so the record's codes repeat and its own quantization sets
the largest spur at 20.31 MHz in every case. The model's third-order products
differ from the ideal codes' by 3 to 5 dB, because its own products add to
the quantization's in each bin with their own phase. A longer record is
needed to read the DAC's own intermodulation; the published DAC gives 62 dBc
for tones at 12.5 and 13.5 MHz.

Linearity over mismatch samples
-------------------------------

The record draws 1000 mismatch samples (seed 1) at ss_hot. Each source
instance of ``kd_array`` draws its own current error, and a cell's error is
the mean of its instances' errors. The relative sigma of one instance is::

    sigma(I)/I = sqrt((gm/I * sigma(dVT))^2 + sigma(beta)^2 + (sigma(dL)/L)^2 + (sigma(dW)/W)^2)

The matching figures are the kit's, read from
``sg13g2_moslv_mismatch.lib`` and applied as in
``sg13g2_moslv_mod_mismatch.lib`` (W is the instance's whole width over its
fingers).

.. list-table::
   :header-rows: 1

   * - Parameter (kit)
     - Value
     - Applied as
   * - ``sg13g2_lv_pmos_delvto_mm``
     - 2.2 mV·µm
     - σ(ΔV_T) = value / √(m·W·L)
   * - ``sg13g2_lv_pmos_factuo_mm``
     - 0.33 %·µm
     - σ(β) = value / √(m·W·L)
   * - ``sg13g2_lv_pmos_dl_mm``
     - 2 nm
     - σ(ΔL), each instance
   * - ``sg13g2_lv_pmos_dw_mm``
     - 4 nm
     - σ(ΔW), each instance

gm/I of each segment is the ``gm_over_id`` of the parameter file. The sizes
and the instance count of each cell are parsed from ``cells/kd_array.sp``:
16 instances in each MSB cell, one in each middle cell and one in each binary
cell. The cascodes' mismatch is neglected. DNL and INL are judged as the
``linearity`` bench judges them (endpoint fit, ``kedrin.measure.linearity``),
on the model's static levels with the near-DC output conductance.

.. list-table::
   :header-rows: 1

   * - Cell
     - W × L (µm)
     - gm/I at ss_hot (1/V)
     - σ(I)/I, one instance (%)
     - σ(I)/I, cell (%)
   * - MSB (16 instances)
     - 28 × 2.3
     - 8.60
     - 0.2550
     - 0.0637
   * - Middle
     - 28 × 2.3
     - 8.60
     - 0.2550
     - 0.2550
   * - 4 LSB
     - 14 × 2.3
     - 8.60
     - 0.3505
     - 0.3505
   * - 2 LSB
     - 7 × 2.3
     - 8.60
     - 0.4898
     - 0.4898
   * - 1 LSB
     - 3.5 × 2.3
     - 8.59
     - 0.6909
     - 0.6909

You run it with::

    make model-records LINEARITY_RUN=FOLDER

where ``FOLDER`` holds the ``ss_hot_sample_N`` runs of the ``linearity``
bench. With ``LINEARITY_RUN`` empty, the target first simulates 100 fresh
samples (``signoff sim signoff/kedrin.toml linearity --corner ss_hot
--samples 100 -j 4``, about 10 minutes on 4 cores). The recorded result is
from ``make model-records`` on commit ``b7360c1`` with ``LINEARITY_RUN``
empty, so its 100 transistor samples (schematic array) were simulated
afresh, and its gm/I comes from the model bench at ss_hot above.

.. list-table::
   :header-rows: 1

   * - At ss_hot
     - Model, 1000 samples
     - Transistors, 100 samples
   * - DNL yield (worst \|DNL\| ≤ 0.5 LSB)
     - 99.9 %
     - 100 %
   * - INL yield (worst \|INL\| ≤ 1 LSB)
     - 100 %
     - 100 %
   * - Worst \|DNL\|, mean (LSB)
     - 0.1845
     - 0.1925
   * - Worst \|DNL\|, σ (LSB)
     - 0.0634
     - 0.0695
   * - Worst \|DNL\|, max (LSB)
     - 0.6092
     - 0.4539
   * - Worst \|INL\|, mean (LSB)
     - 0.2180
     - 0.2181
   * - Worst \|INL\|, σ (LSB)
     - 0.0585
     - 0.0581
   * - Worst \|INL\|, max (LSB)
     - 0.5935
     - 0.4110

The means differ by −0.0079 LSB for DNL and −0.0001 LSB for INL, which is
1.1 and 0.0 standard errors of the transistor mean. One model sample in 1000
misses the DNL limit (0.6092 LSB), so the model's DNL yield at ss_hot is
99.9 %. The nominal model, with no mismatch, gives 0.0310 LSB of DNL and
0.0306 LSB of INL.

SFDR against tone frequency
---------------------------

The record plays a full-scale coherent tone of 1024 samples at 200 MS/s at
each odd bin nearest to 1, 2, 5, 10, 15, 20, 30, 40, 50, 60, 70, 80 and
90 MHz, on the tt parameters, with 1000 points a sample as in the ``model``
bench and noise drawn with seed 1. The codes are
``kedrin.measure.spectrum.ideal_codes`` for that record. SFDR and SNDR are
those of the differential output from DC to 100 MHz, and HD2 is that of IOUTA
alone. Above 50 MHz the second harmonic passes 100 MHz and is read where it
folds back. The record takes about 90 seconds. The figures below are from
``make model-records`` on commit ``b7360c1``, with the charge transfer in the
model.

.. list-table::
   :header-rows: 1

   * - Tone (MHz)
     - Bin
     - SFDR (dBc)
     - SNDR (dB)
     - HD2, IOUTA alone (dBc)
     - Largest spur (MHz)
   * - 0.977
     - 5
     - 77.79
     - 62.31
     - −76.32
     - 22.461
   * - 2.148
     - 11
     - 75.36
     - 61.57
     - −69.89
     - 6.445
   * - 4.883
     - 25
     - 71.51
     - 61.52
     - −63.88
     - 14.648
   * - 9.961
     - 51
     - 70.19
     - 61.68
     - −58.47
     - 29.883
   * - 15.039
     - 77
     - 66.27
     - 60.66
     - −55.30
     - 45.117
   * - 20.117
     - 103
     - 64.75
     - 59.94
     - −53.10
     - 60.352
   * - 29.883
     - 153
     - 62.01
     - 58.67
     - −50.40
     - 89.648
   * - 40.039
     - 205
     - 59.95
     - 57.66
     - −49.02
     - 79.883
   * - 50.195
     - 257
     - 58.97
     - 56.87
     - −48.57
     - 49.414
   * - 59.961
     - 307
     - 58.37
     - 56.27
     - −48.40
     - 20.117
   * - 70.117
     - 359
     - 58.86
     - 56.25
     - −49.04
     - 10.352
   * - 79.883
     - 409
     - 58.99
     - 55.90
     - −51.01
     - 39.648
   * - 90.039
     - 461
     - 59.24
     - 55.49
     - −55.62
     - 70.117

From 2 to 90 MHz the largest spur is the third harmonic, folded back where it
passes 100 MHz, and SFDR falls from 75.36 dBc at 2.1 MHz to 58.37 dBc at
60 MHz, then stays near 59 dBc to 90 MHz. At 1 MHz it is the 23rd harmonic,
a product of the code quantization of this record. SNDR falls from 62.31 to
55.49 dB over the band. The single-ended HD2 is strongest, about −48.5 dBc,
from 50 to 60 MHz, where its second harmonic lies near 100 to 120 MHz. The
128-sample records of the transistors and of the model across the band are
in the section "Distortion of real parts" above.

The time step matters. With 200 points a sample (25 ps) the 13 to 42 ps
edges at tt are too coarse, and the third harmonic read 2.5 to 3.4 dB low on
the model of commit ``842040e``. With 500 points the SFDR figures came within
0.9 dB of those with 1000.

.. image:: plots/model_sfdr_frequency.png

The plot is drawn by ``kedrin/model/records.py`` in ``make model-records``.

The planted MSB fault
---------------------

``tests/faults/fault_msb_fifteen_units.patch`` builds MSB cell 3 of
``kd_array`` from 15 of its 16 units, an 8 LSB error at code 512. You run the
model on it with::

    make model-fault

The target copies the project to ``build/model-fault``, applies the patch,
and runs the ``model`` bench there at tt. It prints the faulted figures
beside the clean run of ``make model-records`` (or of a fresh tt run when
that has no figures), and fails unless a figure moves by more than its least
move: 0.5 LSB for ``dnl_lsb`` and ``inl_lsb``, 1 dB for ``sfdr_dbc`` and
``hd2_se_dbc``. The result below is from commit ``46f5174``, and the target
passed.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Clean
     - Faulted
     - Move
   * - ``dnl_lsb`` (LSB)
     - 0.04
     - 8.00
     - +7.96
   * - ``inl_lsb`` (LSB)
     - 0.04
     - 4.00
     - +3.96
   * - ``sfdr_dbc`` (dBc)
     - 70.86
     - 50.15
     - −20.71
   * - ``hd2_se_dbc`` (dBc)
     - −60.28
     - −60.29
     - −0.01
   * - ``hd2_dbc`` (dBc)
     - −86.95
     - −87.02
     - −0.07
   * - ``sndr_db`` (dB)
     - 62.28
     - 47.31
     - −14.97
   * - ``sfdr_20tone_db`` (dB)
     - 62.14
     - 36.80
     - −25.34
   * - Full scale (mA)
     - 2.0038
     - 1.9883
     - −0.0155

The cell currents block reads MSB cell 3 at 235.21 µA against 250.71 µA for
the other MSB cells. The single-ended HD2 does not move, because it comes
from the output capacitance and not from the cells' currents.
