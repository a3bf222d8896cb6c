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
and the 4, 2 and 1 LSB cells).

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
       record.
     - None (kit's matching)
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
transition.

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
     - The same with IOUTA on a source, at codes 0 to 1023 in 9 steps and
       0 to 0.25 V in 6 steps, ``.ac`` at 1 Hz and at 10.94, 21.88 and
       32.81 MHz
     - Q_A and J_A
   * - Noise
     - The same at code 512 on noiseless 100 Ω and 2 pF loads, ``.noise``
       from 1 kHz to 100 MHz
     - n_A, referred to output current through the load and the DAC's own
       capacitance
   * - Steps
     - ``benches/steps.sp`` on the whole DAC, with the MSB slice extracted,
       one cell of each segment stepped about code 450
     - Delays, skew, edge width and return time of each segment

Noise figures are estimates. ngspice has no periodic noise analysis, so the
noise block is a ``.noise`` run of a clocked circuit held at one code, and
every SNDR and 20-tone SFDR of the model includes that estimate.

The admittance table covers DC to 32.8 MHz. Above 32.8 MHz the model holds the
capacitance and conductance of the 32.8 MHz table, so that any figure above
that frequency assumes the output admittance does not change further.

Running the model
-----------------

You run the bench at one corner with::

    signoff sim signoff/kedrin.toml model --corner tt --out DIR -j 1

It takes 3 to 4 minutes at tt, and its run folder is ``DIR/spec/model/tt/``.
The figures below are from ``make model-records`` on commit ``46f5174``, which
runs the bench at tt and ss_hot with ``-j 2``. On commit ``e5ed476`` the
``steps`` deck opens its reference slot two slots later, clear of the slice's
first write, and ``signoff sim signoff/kedrin.toml model --corner
tt,ss_hot,ff_cold -j 3`` there gives the same single-ended HD2 at every
corner, with SFDR 70.96, 70.19 and 70.35 dBc, SNDR 62.29, 60.49 and 61.44 dB
and 20-tone SFDR 62.13, 61.30 and 61.48 dB at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - HD2, IOUTA alone (``hd2_se_dbc``, dBc)
     - −60.28
     - −60.40
   * - SFDR, differential (``sfdr_dbc``, dBc)
     - 70.86
     - 70.54
   * - HD2, differential (``hd2_dbc``, dBc)
     - −86.95
     - −87.10
   * - SNDR, differential (``sndr_db``, dB)
     - 62.28
     - 61.22
   * - SFDR of 20 tones (``sfdr_20tone_db``, dB)
     - 62.14
     - 61.32
   * - Worst DNL (``dnl_lsb``, LSB)
     - 0.04
     - 0.03
   * - Worst INL (``inl_lsb``, LSB)
     - 0.04
     - 0.03
   * - Full scale (mA)
     - 2.0038
     - 2.1985
   * - Output noise current, 1 kHz to 100 MHz (nA rms, estimate)
     - 248.5
     - 287.5

The sine record is the sign-off one (128 samples, 7 cycles at 200 MS/s,
10.94 MHz), with 1000 points a sample.

Single-ended HD2
----------------

The switches that are on add capacitance at the output, and that capacitance
grows with the code and with the output voltage. At tt, at the tone, it is
0.53 pF at code 0 and 0 V and about 0.93 pF at code 1023 and 0.25 V. In the
transistor sine run this shows as a common-mode charge at each transition
that follows the change of x(1−x), where x is the share of full scale steered
to IOUTA. The single-ended HD2 is therefore wholly common-mode, and it
cancels in the differential output (−86.95 dBc differential against −60.28
dBc on IOUTA alone at tt). In the record of SFDR against tone frequency
below, the single-ended HD2 rises by 4.5 to 5.5 dB for each doubling of the
tone up to 20 MHz, a little less than the 6 dB of a current through a fixed
capacitance.

Agreement with the transistors
------------------------------

The transistor figures are the single-ended HD2 of the ``sine`` bench in the
CI run of commit ``208bc49``, with the MSB slice extracted. The model values at
tt and ss_hot are from ``make model-records`` on commit ``46f5174``, and the
value at ff_cold from ``signoff sim signoff/kedrin.toml model --corner
ss_hot,ff_cold -j 2`` with the model and cells of commit ``539a97f`` (its
ss_hot value is the same, −60.40 dBc). The run of commit ``e5ed476`` gives
the same three values. The model has not been run at ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model ``hd2_se_dbc`` (dBc)
     - Transistors, single-ended HD2 (dBc)
     - Model stronger by (dB)
   * - tt
     - −60.28
     - −62.60
     - 2.32
   * - ss_hot
     - −60.40
     - −63.23
     - 2.83
   * - ss_cold
     - not run
     - −63.21
     -
   * - ff_cold
     - −59.81
     - −62.06
     - 2.25

The model reads the single-ended HD2 2.3 to 2.8 dB stronger than the
transistors. Note that the admittance block holds the switches at one code
with their schematic netlists, while the transistors' slice is extracted.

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
     - 8.51
     - 0.2526
     - 0.0632
   * - Middle
     - 28 × 2.3
     - 8.51
     - 0.2526
     - 0.2526
   * - 4 LSB
     - 14 × 2.3
     - 8.51
     - 0.3471
     - 0.3471
   * - 2 LSB
     - 7 × 2.3
     - 8.51
     - 0.4849
     - 0.4849
   * - 1 LSB
     - 3.5 × 2.3
     - 8.49
     - 0.6841
     - 0.6841

You run it with::

    make model-records LINEARITY_RUN=FOLDER

where ``FOLDER`` holds the ``ss_hot_sample_N`` runs of the ``linearity``
bench. With ``LINEARITY_RUN`` empty, the target first simulates 100 fresh
samples (``signoff sim signoff/kedrin.toml linearity --corner ss_hot
--samples 100 -j 4``, about 10 minutes on 4 cores). The recorded result is
from commit ``46f5174``, with ``LINEARITY_RUN`` set to the 100 ss_hot samples
of the CI run of commit ``208bc49`` (schematic array).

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
     - 0.1831
     - 0.1895
   * - Worst \|DNL\|, σ (LSB)
     - 0.0629
     - 0.0685
   * - Worst \|DNL\|, max (LSB)
     - 0.6043
     - 0.4528
   * - Worst \|INL\|, mean (LSB)
     - 0.2164
     - 0.2155
   * - Worst \|INL\|, σ (LSB)
     - 0.0580
     - 0.0577
   * - Worst \|INL\|, max (LSB)
     - 0.5841
     - 0.4163

The means differ by −0.0065 LSB for DNL and +0.0009 LSB for INL, which is
0.9 and 0.2 standard errors of the transistor mean. One model sample in 1000
misses the DNL limit (0.6043 LSB), so the model's DNL yield at ss_hot is
99.9 %. The nominal model, with no mismatch, gives 0.0314 LSB of DNL and
0.0308 LSB of INL.

SFDR against tone frequency
---------------------------

The record plays a full-scale coherent tone of 1024 samples at 200 MS/s at
each odd bin nearest to 1, 2, 5, 10, 15, 20, 30, 40, 50, 60, 70, 80 and
90 MHz, on the tt parameters, with 1000 points a sample as in the ``model``
bench and noise drawn with seed 1. The codes are
``kedrin.measure.spectrum.ideal_codes`` for that record. SFDR and SNDR are
those of the differential output from DC to 100 MHz, and HD2 is that of IOUTA
alone. Above 50 MHz the second harmonic passes 100 MHz and is read where it
folds back. The output admittance is held at its 32.8 MHz values above
32.8 MHz, so the figures from 40 to 90 MHz assume that the capacitance and
conductance stay as they are at 32.8 MHz. The record takes about 90 seconds.

The figures below are from ``make model-records`` on commit ``46f5174``.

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
     - 78.95
     - 62.87
     - −77.28
     - 22.461
   * - 2.148
     - 11
     - 77.79
     - 62.72
     - −70.97
     - 49.414
   * - 4.883
     - 25
     - 78.80
     - 62.79
     - −65.57
     - 14.648
   * - 9.961
     - 51
     - 76.64
     - 62.57
     - −60.63
     - 29.883
   * - 15.039
     - 77
     - 75.12
     - 62.48
     - −57.60
     - 45.117
   * - 20.117
     - 103
     - 74.40
     - 62.20
     - −55.35
     - 60.352
   * - 29.883
     - 153
     - 72.61
     - 61.94
     - −52.40
     - 89.648
   * - 40.039
     - 205
     - 75.47
     - 62.03
     - −50.72
     - 0.195
   * - 50.195
     - 257
     - 76.86
     - 61.65
     - −50.45
     - 40.039
   * - 59.961
     - 307
     - 76.08
     - 61.26
     - −50.56
     - 0.586
   * - 70.117
     - 359
     - 74.23
     - 60.42
     - −51.43
     - 0.195
   * - 79.883
     - 409
     - 73.81
     - 60.03
     - −53.65
     - 39.648
   * - 90.039
     - 461
     - 71.36
     - 59.03
     - −58.19
     - 70.117

From 10 to 30 MHz and at 90 MHz the largest spur is the third harmonic (at
90 MHz it folds back to 70.1 MHz), and SFDR falls from 76.64 to 71.36 dBc.
At 1 and 2 MHz it is the 23rd harmonic, a product of the code quantization:
an FFT of the codes themselves gives 77.97 dBc of SFDR and 62.06 dB of SNDR
at every tone of this record. At 40, 60 and 70 MHz the largest bin lies at
0.2 to 0.6 MHz, where the noise estimate has its flicker part (1.9 nA/√Hz at
1 kHz against 15 pA/√Hz at 100 MHz at tt). There SFDR depends on the noise
draw: the same record with 500 points a sample, which draws other noise
(``make model-records`` on commit ``842040e``, when 500 was the default),
reads 77.05, 78.16 and 75.70 dBc. SNDR falls from 62.87 to 59.03 dB
over the band. The single-ended HD2 is strongest, about −50.5 dBc, from 40 to
60 MHz, where its second harmonic lies between 80 and 120 MHz.

The time step matters. With 200 points a sample (25 ps) the 13 to 42 ps
edges at tt are too coarse, and the third harmonic reads 2.5 to 3.4 dB low
(SFDR of 79.05, 77.55, 76.55, 75.57 and 73.89 dBc at 10, 15, 20, 30 and
90 MHz from ``python3 -m kedrin.model.records frequency
build/records/model/spec/model/tt/model_parameters.json --points 200`` on
commit ``842040e``). With 500 points the same SFDR figures come within 0.9 dB
of those with 1000.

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
