Kedrin datasheet
================

Kedrin is a 10-bit, 200 MS/s current-steering DAC on IHP SG13G2 at 1.2 V. It
is built for the transmit path of an ultrasound imaging chip, where harmonic
imaging listens at twice the transmit frequency, so the second harmonic is the
figure that matters most. Kedrin steers 2 mA full scale between two outputs.
Each output is loaded with 100 Ω to ground in parallel with 2 pF and swings
from 0 to 0.2 V.

The switch drivers use the skewless latch of D. Mercer and L. Singer, "12-b
125 MSPS CMOS D/A Designed For Spectral Performance" (section "Latch and
Switch Driver"). True and complement data are formed by inverters before the
latch, both are written into a weak cross-coupled latch on one clock edge, and
two identical buffers drive the PMOS switch gates. No switch gate waits on an
extra inversion, which keeps the second harmonic made by timing skew low.
Kedrin writes the latch through CMOS transmission gates, where the paper uses
NMOS pass gates (see `Changes from the published latch and driver`_).

Block diagram
-------------

.. code-block:: text

    code[9:0] ──► kd_decoder (SystemVerilog, d_cosim) ──► t[24:0] ──► 25 × kd_lds ──► switch pairs ──► IOUTA, IOUTB
    CLK ─────────► kd_clkdrv ──► CK, CKB to every kd_lds                                   ▲
    VREF ────────► kd_refamp ──► replica gate ──R_f──► VBP ──┐                             │
                   kd_casbias (fed from VBP) ────────► VBC ──┴──► kd_array (25 cascoded PMOS sources)

The array has seven unary MSB cells of 128 LSB, fifteen unary middle cells of
8 LSB and three binary cells of 4, 2 and 1 LSB. Each cell has its own latch
and switch driver (``kd_lds``) and a switch pair scaled to its current. A
two-stage Miller amplifier (``kd_refamp``) holds a 32-LSB replica at VREF
across an rppd set resistor, and the array's gate line hangs behind a 10 kΩ
rppd filter resistor (R_f). The cascode bias generator (``kd_casbias``) is fed
from the source gate line VBP. The clock driver (``kd_clkdrv``) makes
non-overlapping CK and CKB and drives three branches, one each for the MSB
slice, the middle cells and the binary cells.

The analog macro is ``kd_dac`` (``cells/kd_dac.sp``). The decoder
``kd_decoder`` (``rtl/kd_decoder.sv``) is a separate standard-cell block that
you place beside it.

Ports
-----

.. list-table:: ``kd_dac``
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ``vdda``, ``vssa``
     - supply
     - Analog supply and ground of the array, bias and switches
   * - ``vddd``, ``vssd``
     - supply
     - Supply and ground of the clock driver and the latch drivers
   * - ``clk``
     - input
     - Sample clock, 200 MHz, rail to rail at ``vddd``
   * - ``t0`` to ``t6``
     - input
     - MSB thermometer code, 128 LSB a cell
   * - ``t7`` to ``t21``
     - input
     - Middle thermometer code, 8 LSB a cell
   * - ``t22``, ``t23``, ``t24``
     - input
     - Binary cells of 4, 2 and 1 LSB
   * - ``vref``
     - input
     - Reference voltage, 0.3 V, taken at the gate of the reference amplifier
   * - ``iouta``
     - output
     - Sum of the currents of every cell whose ``t`` input is high
   * - ``ioutb``
     - output
     - Sum of the currents of every cell whose ``t`` input is low

.. list-table:: ``kd_decoder``
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - The same 200 MHz clock as ``kd_dac``
   * - ``rst_n``
     - input
     - Asynchronous reset, active low. It clears every output, which steers
       the whole current to ``ioutb``.
   * - ``code[9:0]``
     - input
     - Binary code, 0 to 1023. IOUTA carries the code times 1 LSB and IOUTB
       the rest of the full scale.
   * - ``t[24:0]``
     - output
     - To ``t0`` to ``t24`` of ``kd_dac``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Range
     - Note
   * - ``vdda``, ``vddd``
     - 1.08 to 1.32 V, 1.2 V nominal
     - Every bench ties the two supplies to the same value.
   * - Junction temperature
     - 0 to 85 °C
     -
   * - Process
     - tt, ss, ff, with the rppd and MIM corners
     - sf and fs were run at the crossings only (``doc/crossings.rst``).
   * - Clock
     - 200 MHz, 50 % duty cycle
     - The benches drive ``clk`` through 50 Ω with 50 ps edges. Other duty
       cycles were not simulated.
   * - VREF
     - 0.3 V
     - The benches apply it through 1 kΩ, the output resistance of the
       bandgap.
   * - Load on each output
     - 100 Ω to ground in parallel with 2 pF
     - ``kd_dac`` adds about 150 fF of estimated bus wiring to each output.
   * - Output voltage
     - 0 to 0.22 V
     - 0.2 V at 2 mA. The low-rppd corners give up to 2.23 mA.

Using Kedrin
------------

The figures in this section come from the CI run of commit ``f3c692a``
(see `Performance`_) unless another run is named.

Clocking and data timing
~~~~~~~~~~~~~~~~~~~~~~~~

Both registers of the decoder are clocked on the rising edge of ``clk``. A
code taken on rising edge *N* reaches the thermometer outputs on edge
*N* + 1. Each ``kd_lds`` has a master latch that is open while CK is high and
closes on the falling edge. The slave transmission gates then open on CKB, and
the switches move, 1.5 periods after edge *N*. In the ``sine`` bench the codes
change half a period before the rising edge that takes them, so code *j*
reaches the switches after the falling edge at *j* + 2 periods, two clock
cycles after it was applied. The switch gates cross 0.51 to 1.21 ns after
that falling edge (``clk_to_gate_ps`` of the ``skew`` bench, table below).

The decoder's outputs must be settled at the masters 1 ns before the falling
edge, so they must arrive within 1.5 ns of the rising edge. This is the output
constraint of the decoder's flow (``doc/flow.rst``). Registering the decoder
on the falling edge, which also closes the masters, was rejected in the design
review (``doc/design_review.rst``, R1), because it leaves no hold margin at ff,
0 °C. In the ``sine`` runs the decoder is modelled with a 0.5 ns
clock-to-output delay and ``sg13g2_buf_2`` drivers. The smallest setup and hold
times at the masters are then 2.116 ns and 2.565 ns over the four corners.

Reference
~~~~~~~~~

The full scale is set by VREF and the rppd set resistor. The amplifier holds
the 32-LSB replica at 62.5 µA with VREF at 0.3 V, and the array copies it.
The full scale therefore follows VREF in proportion, and it follows the rppd
corner. It is 2.0048 mA at tt and moves from 1.83 mA (high rppd) to 2.23 mA
(low rppd) at the other sign-off corners. The reference loop keeps 75.5 to
77.8° of phase margin with a crossover of 3.7 to 10.3 MHz.

Loads
~~~~~

Terminate each output with 100 Ω to ground and keep the capacitance near
2 pF. The highest output voltage simulated is 0.222 V, at the crossing
ff_hot_low of ``make crossings`` (``doc/crossings.rst``), where the MSB switch
kept 96.6 mV of saturation margin. Higher output voltages were not simulated.
Use the two outputs differentially. The second harmonic of the difference is
−105.8 dBc at tt, against −56.1 dBc for IOUTA alone.

Start-up
~~~~~~~~

After a 1 µs supply ramp, the full-scale current settles within 1 % in 2.8 to
3.3 µs. During the ramp the output current overshoots. With full scale into
IOUTA it peaks at 4.88 mA (tt), 4.72 mA (ss_hot), 6.43 mA (ss_cold) and
4.40 mA (ff_cold), between 1.0 and 1.3 µs after the ramp starts. Size the
``vdda`` supply for at least the ss_cold peak, about 3 times the settled
current. The peaks were read from ``startup.dat`` of each corner.

Performance
-----------

Every figure of this section comes from the CI run of commit ``f3c692a``
(``.ci/run`` in a fresh clone), read from its sign-off report, unless the
table names another run. The ``sine``, ``skew`` and ``model`` runs of the
whole DAC simulate both slices and the clock driver extracted from their
layouts (capacitance only), with the fingers of each device joined again
(``layout/merge_fingers.py``). The rows of each drawn block's own
configuration simulate Magic's netlist with every finger a device. The
``latch``, ``linearity``, ``stability`` and ``startup`` runs simulate
schematics. The sign-off report labels every row "met on the schematic", so
the table below names the netlist of each row instead. The decoder runs in
Icarus, and the flow is the stock OpenROAD flow timed at its slow and fast
corners with a 5 % derate (``doc/flow.rst``).

Every row of ``signoff/kedrin.limits.toml`` is listed, at each corner where it
runs. Binding rows gate sign-off. Stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 14 14 10 8 10 8

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Kind
     - Source
     - Run
   * - ``sfdr``, differential, 10.9375 MHz (dBc)
     - ≥ 55
     - 70.88
     - 71.70
     - 71.79
     - 70.25
     - binding
     - extracted slices and driver, fingers joined
     - CI
   * - ``skew``, switch gates (ps), whole DAC
     - ≤ 5
     - 0.71
     - 1.35
     - 0.48
     - 0.60
     - binding
     - extracted slices and driver, fingers joined
     - CI
   * - ``skew`` of the low slice's configuration (ps), project row
     - ≤ 5
     - 1.94
     - 2.28
     - 2.30
     - 1.82
     - binding
     - extracted low slice, Magic's netlist
     - CI
   * - ``branch_skew`` of the clock driver's configuration (ps), project row
     - ≤ 5
     - 3.56
     - 4.56
     - 3.68
     - 3.03
     - binding
     - extracted driver, Magic's netlist, schematic slices
     - CI
   * - ``skew`` of the MSB slice's configuration (ps)
     - ≤ 5
     - 2.13
     - 1.40
     - 3.26
     - 0.17
     - binding
     - extracted slice, Magic's netlist
     - CI
   * - ``latch_writes``, failed writes in each of 200 samples
     - 0
     -
     - 0 in every sample. Smallest rising-node margin 337.4 mV (sample 22).
     - 0 in every sample. Smallest rising-node margin 318.1 mV (sample 22).
     -
     - binding
     - schematic
     - CI
   * - ``dnl_yield``, share of 100 samples with DNL ≤ 0.5 LSB
     - ≥ 0.95
     -
     - 1.00. Worst DNL 0.4539 LSB.
     -
     -
     - binding
     - schematic
     - CI
   * - ``inl_yield``, share of 100 samples with INL ≤ 1 LSB
     - ≥ 0.95
     -
     - 1.00. Worst INL 0.4110 LSB.
     -
     -
     - binding
     - schematic
     - CI
   * - ``power``, decoder excluded (mW)
     - ≤ 7
     - 4.2020
     -
     -
     -
     - binding
     - extracted slices and driver, fingers joined
     - CI
   * - ``full_scale`` (mA)
     - 1.96 to 2.04
     - 2.0048
     -
     -
     -
     - binding
     - extracted slices and driver, fingers joined
     - CI
   * - ``sndr`` (dB)
     - ≥ 50
     - 62.00
     - 62.01
     - 62.18
     - 61.51
     - binding
     - extracted slices and driver, fingers joined
     - CI
   * - ``stability``, phase margin (°)
     - ≥ 60
     - 76.84
     - 77.26
     - 77.85
     - 75.48
     - binding
     - schematic
     - CI
   * - ``startup``, settling after the ramp (µs)
     - ≤ 5
     - 3.095
     - 2.793
     - 3.121
     - 3.340
     - binding
     - schematic
     - CI
   * - ``hd2_diff`` (dBc)
     - ≤ −65
     - −110.45
     -
     -
     -
     - stretch
     - extracted slices and driver, fingers joined
     - CI
   * - ``sfdr_20tone`` (dB)
     - ≥ 60
     - 62.11
     -
     -
     -
     - stretch
     - model
     - CI
   * - ``hd2_se_transistors``, IOUTA alone (dBc)
     - none
     - −56.24
     -
     -
     -
     - stretch
     - extracted slices and driver, fingers joined
     - CI
   * - ``hd2_se_model``, IOUTA alone (dBc)
     - none
     - −54.18
     -
     -
     -
     - stretch
     - model
     - CI
   * - ``model_hd2_se_error_db``, goal (dB)
     - ≤ 3
     - 1.68
     -
     -
     -
     - goal
     - model against extracted slices and driver
     - CI
   * - ``decoder_bench``, mismatches
     - 0
     - 0
     -
     -
     -
     - binding
     - Icarus
     - CI
   * - ``decoder_reset``, unknown outputs
     - 0
     - 0
     -
     -
     -
     - binding
     - Icarus
     - CI
   * - ``decoder_setup_slack`` (ns)
     - ≥ 0
     - 0.6392
     -
     -
     -
     - binding
     - stock flow
     - CI
   * - ``decoder_hold_slack`` (ns)
     - ≥ 0
     - 0.1138
     -
     -
     -
     - binding
     - stock flow
     - CI
   * - ``decoder_route``, routing violations
     - 0
     - 0
     -
     -
     -
     - binding
     - stock flow
     - CI

The decoder rows run at no analog corner, and the limits file places them
at tt. The flow's setup slack is from its slow corner and its hold slack
from its fast corner. The rising-node margin of the latch is the voltage of
the rising latch node above the crossing level when the falling node reaches
10 % of the supply (``kedrin/post/latch.py``). The worst DNL and INL were read
from the samples' ``cells_on.dat`` and ``cells_off.dat`` by
``doc/plots/datasheet_plots.py``.

The same CI run prints the figures below, which no row judges.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench, netlist
   * - Full scale (mA)
     - 2.0048
     - 2.2007
     - 2.2331
     - 1.8306
     - ``sine``, extracted slices and driver, fingers joined
   * - Power (mW)
     - 4.2020
     - 3.8235
     - 3.8529
     - 4.6365
     - ``sine``, extracted slices and driver, fingers joined
   * - HD2, differential (dBc)
     - −110.45
     - −112.10
     - −117.31
     - −109.09
     - ``sine``, extracted slices and driver, fingers joined
   * - HD2, IOUTA alone (dBc)
     - −56.24
     - −56.67
     - −56.58
     - −55.69
     - ``sine``, extracted slices and driver, fingers joined
   * - SFDR of the ideal codes (dBc)
     - 71.04
     - 71.04
     - 71.04
     - 71.04
     - ``sine``
   * - Setup and hold at the masters (ns)
     - 2.164, 2.821
     - 2.295, 2.680
     - 2.286, 2.686
     - 2.095, 2.894
     - ``sine``, extracted slices and driver, fingers joined
   * - Smallest source or cascode V_DS less V_DSAT (mV)
     - 83.6
     - 56.1
     - 61.8
     - 93.1
     - ``sine``, extracted slices and driver, fingers joined
   * - Common-node rise during a crossing (mV)
     - 33.0
     - 32.6
     - 30.7
     - 33.3
     - ``skew``, extracted slices and driver, fingers joined
   * - Falling clock edge to switch-gate crossing (ps)
     - 755.0
     - 1209.7
     - 1205.5
     - 512.0
     - ``skew``, extracted slices and driver, fingers joined
   * - Reference loop crossover (MHz), gain margin (dB)
     - 6.631, 13.88
     - 3.734, 18.02
     - 5.403, 16.00
     - 10.283, 9.59
     - ``stability``, schematic
   * - Start-up peak of IOUTA (mA)
     - 4.88
     - 4.72
     - 6.43
     - 4.40
     - ``startup``, schematic

Main curves
-----------

.. image:: plots/spectrum_tt.png

The output spectrum of the 128-sample full-scale sine at tt, differential and
IOUTA alone, against the spectrum of the ideal codes. The differential SFDR
of 70.88 dBc is close to the 71.04 dBc of the ideal codes, which quantization
sets (CI run, extracted slices and driver).

.. image:: plots/corners.png

Differential SFDR and switch-gate skew at the four sign-off corners, against
their limits (CI run, extracted slices and driver).

.. image:: plots/linearity_ss_hot.png

Untrimmed DNL and INL of the 100 mismatch samples at ss_hot, with the range of
all samples shaded and the worst sample drawn (CI run, schematic).

.. image:: plots/loop_gain.png

Loop gain of the reference loop at every corner, broken at the replica by
Tian's method, with the phase margin marked at unity gain (CI run,
schematic).

.. image:: plots/startup.png

Full-scale current into IOUTA after a 1 µs supply ramp, and its error to the
final value with the 1 % band shaded. The overshoot in the left panel is the
start-up peak given above (CI run, schematic).

.. image:: plots/kd_msb_slice_layout.png

The MSB slice as drawn by ``layout/kd_msb_slice.py`` (``make layout``),
476.0 by 68.6 µm, with seven latch and switch cells side by side.

.. image:: plots/kd_low_slice_layout.png

.. image:: plots/kd_low_slice_binary.png

The low slice as drawn by ``layout/kd_low_slice.py``, 810.0 by 68.6 µm, with
the three binary cells first and the fifteen middle cells after them, and the
binary cells enlarged.

.. image:: plots/kd_clkdrv_layout.png

The clock driver as drawn by ``layout/kd_clkdrv.py``, with its TopMetal1
runs down to the slices' spines. In the CI run of commit ``f3c692a`` each of
the three blocks' own configurations passed DRC, LVS and extraction and ended
in SIGNOFF PASS (``doc/layout.rst``).

Changes from the published latch and driver
-------------------------------------------

Kedrin keeps the structure of the published cell, which forms true and
complement before the latch, writes both on one edge into a weak latch, and
drives the switches through two identical buffers. The table lists what was
changed or added, and why.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Change
     - Reason
     - Record
   * - CMOS transmission gates in place of single NMOS pass gates, opened by
       a local slave clock pair (PMOS halves on ``ckbn``, NMOS halves on
       ``ckbd``)
     - At 1.2 V the rising latch node crawled up through the NMOS gate as a
       source follower and crossed mid-supply 35 ps (tt) to 58 ps (ss_hot)
       after the falling node. The skew changed sign with the corner (7.3 ps
       at ss_hot with the rising gate late, 6.0 ps at ff_cold with it early).
       No sizing of eight devices brought six corners under 3 ps.
     - ``doc/failures/lds_skew_corners.rst``, design review F2
   * - Weak latch with an NMOS keeper as strong as its PMOS keeper
     - Both latch nodes then fight the same keeper.
     - ``doc/failures/lds_skew_corners.rst``
   * - Five plain inverter stages a side, each buffer driven from the
       opposite latch node (``ga`` from ``qb``), P/N = 2, to a final stage of
       122/56 µm whose effort is close to that of stage 4. No stage has a
       special threshold.
     - Every path from a latch node then has three PMOS-driven and three
       NMOS-driven edges of about equal weight, so the rise-to-fall skew no
       longer follows the NMOS-to-PMOS ratio of the sf and fs crossings. The
       four-stage buffer traded sf_cold against fs_hot, and no final PMOS held
       both under 3 ps. The final PMOS width is the trim.
     - ``doc/failures/lds_buffer_balance.rst``, ``doc/crossings.rst``
   * - Buffer stages 1 to 4 drawn as four narrow fingers each, and the write
       path (transmission gates, true and complement inverters, weak latch)
       twice as wide as before
     - The kit draws a length and width error once a device, whatever its
       size, and on the small buffer devices those errors set most of the
       skew of a part. The extraction makes every finger its own device, so
       the errors average. Wider devices alone helped little.
     - ``doc/failures/skew_mismatch.rst``
   * - 2.2 pF MIM capacitor from the MSB switch's common node to ``vdda``
     - Both switches are almost off while the gates cross at mid-supply. The
       capacitor holds the common node's rise under 50 mV at every corner and
       crossing.
     - ``doc/failures/common_node_excursion.rst``
   * - MSB switch 280/0.7 µm in 28 fingers of 10 µm, cascodes 1.5 times wider
     - The lower common node leaves the source and cascode 50 mV above
       saturation at both slow corners. Fingers of 20 µm left the cascode
       29 mV.
     - ``doc/failures/headroom_vdsat_margin.rst``
   * - Middle and binary switches scaled from the MSB switch to their own
       currents, with the MIM capacitor scaled alike, no gate-load dummies, a
       small feedthrough trim device to the opposite output, and the slice's
       clock branch starting about 34 ps after the others at tt
     - Dummies on the common node made it rise 280 to 430 mV, and the 1 LSB
       cell stepped 0.87 to 1.18 ns late. With the 280 µm MSB switch the
       middle and binary cells stepped 132 to 204 ps after the MSB cells, and
       the sine missed SNDR; the drawn MSB latch reaches its gates sooner than
       the schematic latches, and a small switch couples more gate charge
       into its output than the 28-finger MSB switch.
     - ``doc/failures/segment_timing.rst``,
       ``doc/failures/slice_redesign_sndr.rst``
   * - Mirrored layout of the true and complement halves, weak latch next to
       the axis
     - The first drawing put 5.5 fF of wiring on each latch node and gave
       16.0 ps of skew at tt, extracted. The two paths now differ by 0.12 fF
       on the latch nodes.
     - ``doc/layout.rst``, ``doc/failures/slice_latch_node_load.rst``

The crossings (``doc/crossings.rst``) pair process, supply, temperature and
rppd in the ways that the sign-off corners leave out. On Magic's netlist of the
redrawn slice the nominal skew is at most 2.62 ps at the seven crossings
(ff_hot_low) and 3.42 ps at ss_cold, the common node rises at most 37.6 mV,
and no nominal latch write fails (skew and latch crossings on commit
``931eed2``, the rest from ``make crossings`` on commit ``144acfe``).

NMOS pass gates at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~

NMOS pass gates still write Kedrin's latch at 1.08 V, with no failed write
in any of 200 mismatch samples at ss_cold or at ss_hot and at least 207.5 mV
of rising-node margin, but they skew the switch gates by 28.7 to 85.0 ps.

``make published-latch`` applies ``tests/patches/published_nmos_pass_gates.patch``
to a copy of the project and runs the ``latch`` and ``skew`` benches there
and on the product cell. The patch replaces each slave transmission gate
with one NMOS pass gate of 4.8 by 0.4 µm on ``ckbd``. The width is that of
the transmission gate's NMOS half, and the long channel lets the rising node
pass the first buffer stage's threshold through the pass gate alone (design
review R2). It is a comparison of the published cell, and nothing in the
product applies it.

Every figure below is from the schematic. The published copy was made from
commit ``0f82fb4`` by ``make published-latch PUBLISHED_JOBS=2``, and the
product cell's skew and crossing runs in the same target used the cell of
commit ``144acfe``, which writes the buffer stages as fingers rather than as
separate instances. Two of the copy's 200 samples at ss_hot (seeds 15 and 19)
were stopped by the bench's 5-minute limit while they waited for the
processor beside a CI run. They were run again with ``signoff sim
signoff/kedrin.toml latch --corner ss_hot --samples 20`` in the same copy,
whose decks for those seeds are identical, and their post logs were put in
place before the summary (``python3 -m kedrin.published_latch``) read all 200.
The transmission gates' 200-sample rows come from the CI run of commit
``f2c9f41``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - NMOS pass gates
     - Transmission gates
   * - Samples with a failed write, of 200 at ss_cold
     - 0
     - 0 (CI)
   * - Samples with a failed write, of 200 at ss_hot
     - 0
     - 0 (CI)
   * - Smallest rising-node margin over 200 samples at ss_cold (mV)
     - 207.5 (sample 121)
     - 318.1 (CI, sample 22)
   * - Smallest rising-node margin over 200 samples at ss_hot (mV)
     - 262.0 (sample 121)
     - 337.4 (CI, sample 22)
   * - Rising-node margin at sf_cold, nominal (mV)
     - 305.2
     - 364.9
   * - Rising-node margin at sf_hot, nominal (mV)
     - 343.7
     - 377.2
   * - Skew at tt (ps)
     - 48.18
     - 3.86
   * - Skew at ss_hot (ps)
     - 77.86
     - 3.60
   * - Skew at ss_cold (ps)
     - 84.96
     - 5.51
   * - Skew at ff_cold (ps)
     - 28.74
     - 1.39

No write failed at the sf crossings either. With NMOS pass gates the rising
switch gate crosses 28 to 85 ps early on both data edges. Its buffer starts
from the falling latch node, which the NMOS pulls down at once, while the
other buffer waits for the rising node to climb through the source follower.
Kedrin therefore keeps the transmission gates. The transmission gates' skew in this table is that of the schematic,
whose final PMOS is trimmed for the extracted slice, and the skew row is
judged on the extracted slice (`Performance`_).

Earlier records of the NMOS-only cell agree. Its rising latch node reached
0.47 V within 40 ps and then crept towards 0.8 V at tt
(``doc/failures/lds_buffer_threshold.rst``), and it gave 16.0 ps of skew at
tt with the first drawing of the slice extracted
(``doc/failures/slice_latch_node_load.rst``). With pass gates of 1.6 by
0.4 µm (commit ``54508da``) the latch bench gave a rising-node margin of
181 mV at ss_cold, sample 1 (``doc/failures/latch_bench_real_source.rst``),
and the sign-off run of commit ``edcb901`` gave no failed write in 200
samples at either slow corner, with the switch fed from an ideal source
(design review F4).

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a
transient run. The SNDR rows of the transistor runs therefore count
quantization and distortion only. The noise figure is an estimate from a
``.noise`` run of the bias chain and array at mid-scale (code 512). It gives
247.2 nA rms of output noise current from 1 kHz to 100 MHz at tt (CI run,
estimate). The model adds this noise to its spectra, so its SNDR and 20-tone
SFDR include it.

Model
-----

The model (``kedrin/model/``, described in ``doc/model.rst``) takes its
parameters from block simulations at the corner it runs: every cell's
current, the output admittance of the drawn slices over code and output
voltage from DC to 262.5 MHz, the ``.noise`` density of bias and array, and
the steps of one cell of each segment in the whole DAC at three held codes.
It sums the cells' currents with their delays, skew, the charge that each
common node holds back and returns, and the charge that each turn moves from
one output to the other, subtracts what the output admittance draws, and
adds the noise estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Model
     - Transistors (CI)
     - Limit
   * - HD2, IOUTA alone (dBc)
     - −57.98
     - −56.24
     - error ≤ 3 dB (goal)
   * - SFDR, differential (dBc)
     - 70.49
     - 70.88
     - none
   * - HD2, differential (dBc)
     - −89.08
     - −110.45
     - ≤ −65 (stretch, transistors)
   * - SNDR (dB)
     - 61.71
     - 62.00
     - none
   * - SFDR of 20 tones (dB)
     - 61.95
     - not simulated
     - ≥ 60 (stretch)

The model figures come from the model bench run of ``make model-records``
(model code of commit ``c684d6a``) and the transistor figures from the CI
run of commit ``f3c692a``, whose circuit is unchanged. The model's
differential HD2 includes its noise estimate, without which it reads
−100.93 dBc. The single-ended HD2 is common-mode and cancels in the
difference. The on switches add output capacitance that grows with code and
output voltage (1.21 pF at code 0 and 0 V to 1.78 pF at code 1023 and 0.25 V
at the tone, on the drawn slices), so each transition moves a charge that
follows x(1−x). The model reads it 1.28 to 1.85 dB weaker than the
transistors at the four corners (``doc/model.rst``).

Distortion of real parts
------------------------

A part's differential HD2 is set by the mismatch of its cells, not by the
nominal circuit. Over 1000 model parts at tt (each cell's current from the
kit's matching, its four switch edges from the ``skew`` and ``steps``
benches' mismatch samples) the differential HD2 of the 10.94 MHz tone has a
median of −80.29 dBc, a 95th percentile of −72.85 dBc and a worst part of
−68.75 dBc, and at ss_hot −78.64, −72.22 and −68.26 dBc (``make
model-mismatch``, commit ``b7360c1``). The cells' current errors set the
figure at tt; at ss_hot the turn delays of the cells come level with them at
the 95th percentile. Half of the parts therefore read above −80.29 dBc and
one in twenty above −72.85 dBc at tt, far from the nominal −110 dBc. The
lever is the source array's gate area, and for the delays the gate area of
the latch's write path and first buffer stages.

Four transistor parts (``make sine-mismatch``, seeds 1 to 4, whole DAC with
the switch array and clock driver extracted) give −72.63, −83.80, −95.10 and
−82.09 dBc. The model given each part's own cell currents, fitted from its
settled output levels, gives −73.12, −92.87, −94.84 and −80.32 dBc.

.. list-table:: Across the band at tt, transistors (model), differential
   :header-rows: 1

   * - Tone (MHz)
     - SFDR (dBc)
     - HD2 (dBc)
     - HD3 (dBc)
     - SNDR (dB)
   * - 4.69
     - 71.11 (71.51)
     - −119.22 (−105.46)
     - −73.93 (−73.09)
     - 61.83 (61.51)
   * - 10.94
     - 70.88 (70.39)
     - −110.45 (−100.93)
     - −70.88 (−70.39)
     - 62.00 (62.09)
   * - 20.31
     - 65.36 (64.95)
     - −104.66 (−96.05)
     - −65.36 (−64.95)
     - 59.60 (59.32)
   * - 48.44
     - 59.60 (58.78)
     - −105.27 (−90.37)
     - −59.60 (−58.78)
     - 56.93 (56.45)

The transistor figures come from ``make sine-sweep`` (whole DAC with the
switch array and clock driver extracted, fingers joined, cells of commit
``6065ff3``), the model's from its tt parameters with the noise estimate left
out. The third harmonic is the DAC's own largest spur at every tone and sets
the SFDR above about 15 MHz. It comes from the charge that each cell's
common node takes from the output that the cell joins, and grows about 5 dB
an octave. At 48.44 MHz the SFDR is 0.40 dB short of the plan's 60 dBc.

.. image:: plots/band_tt.png

Differential SFDR and HD2 against tone frequency: the model as lines, the
transistor records as points, and the published 12-bit DAC's differential
SFDR at 125 MS/s (Mercer and Singer, "12-b 125 MSPS CMOS D/A Designed For
Spectral Performance", Table 1) as triangles. At 10.94 MHz and 200 MS/s
Kedrin holds 70.88 dBc, where the published DAC gives 65 dBc at 10 MHz and
125 MS/s.

Decoder and its flow
--------------------

The decoder registers the code, decodes it, and registers the 25 outputs.
Output ``t[i]`` for *i* = 0 to 6 is high when ``code[9:7]`` exceeds *i*.
Output ``t[7 + i]`` for *i* = 0 to 14 is high when ``code[6:3]`` exceeds *i*.
``t[22]``, ``t[23]`` and ``t[24]`` are ``code[2]``, ``code[1]`` and
``code[0]``. In the DAC's benches it runs as Verilator code inside ngspice
(``d_cosim``).

Its self-checking Icarus bench made 21,155 checks against a reference model
and found no mismatch. The reset bench made 913 checks, 13 of them under
reset, and found no unknown bit (Decoder run). The planted fault
``fault_decoder_off_by_one`` (middle thermometer off by one code) applied to
a copy made the first bench report 20,615 mismatches (``signoff sim`` of the
``decoder`` bench on the patched copy of commit ``6a77bbc``).

The stock OpenROAD flow of the kit takes the decoder from RTL to a routed
layout at 200 MHz and times it at its slow (1.08 V, 125 °C) and fast (1.32 V,
−40 °C) Liberty corners with a 5 % derate. It gives 0.6392 ns of setup slack
(slow) and 0.1138 ns of hold slack (fast), with no detailed-routing violation.
The routed decoder holds 121 cells in 2436.7 µm² on a die 116.6 µm square
(Flow run, ``doc/flow.rst``).

What is not met
---------------

Every row of the specification is met. The items of ``signoff/pending`` are
figures of the plan and parts not built yet, each with its note and its
recorded attempts.

- ``segment_timing``: on the drawn array the middle and 4 LSB cells step
  within 7.7 ps of the MSB cells at the four corners, but the 1 LSB cell
  reads up to 15.8 ps late at ss_cold and 15.7 ps early at ff_cold
  (``steps`` bench, commit ``f3c692a``). No width of its trim meets all four
  corners (``doc/failures/segment_timing.rst``).
- ``saturation_margins``: met in the nominal sample at both slow corners, but
  8 of the 100 mismatch samples at ss_hot keep less than 50 mV at a cascode
  (45.0 mV at the least, ``doc/failures/headroom_vdsat_margin.rst``).
- ``nominal_skew_3ps``: 3.26 ps at ss_cold against the plan's 3 ps, with
  every other corner and crossing within it
  (``doc/failures/lds_buffer_balance.rst``).
- ``bench_cpu_time``: a sine corner takes 26.0 to 28.2 minutes of one core on
  the drawn array with every block's fingers joined, and CI 43.4 minutes on 8
  cores, about 233 CPU-minutes against the 220 aim (CI run of commit
  ``f3c692a``, ``doc/failures/sine_cpu_time.rst``).
- ``skew_mismatch``: over mismatch samples on Magic's netlist of the slice the
  worst skew of the seven cells is within 5 ps in 52 of 100 samples at tt,
  in none of 30 at ss_cold and in all 30 at ff_cold, so you should expect
  2.9 to 6.9 ps at tt and 6 to 10 ps at ss_cold in a given part, although the
  nominal row is met (``make skew-mismatch``,
  ``doc/failures/skew_mismatch.rst``).
- ``hd2_parts``: over 1000 model parts at tt the differential HD2 has a
  median of −80.29 dBc, which meets the plan's −80 dBc, and a 95th
  percentile of −72.85 dBc against its −75 dBc. The cells' current errors
  set it, and the array's gate area, taken when the array is drawn, is the
  lever (``make model-mismatch``, ``doc/model.rst``).
- ``band_sfdr``: the differential SFDR at 48.44 MHz on transistors is
  59.60 dBc against the plan's 60 dBc up to 50 MHz, set by the third
  harmonic (``make sine-sweep``).
- ``model_hd2_se_1db``: the model's single-ended HD2 is within the 3 dB goal
  at every corner, 1.28 to 1.85 dB weaker than the transistors, against the
  plan's aim of 1 dB (``doc/model.rst``).

The following were not run. The array, the reference amplifier and the
cascode bias are simulated as schematics with no wiring, and the extraction
of the drawn blocks has no wire resistance. The drawn blocks' checks ran no
antenna rules and no density rules. The clock driver's own row drives
schematic slices, without their spines. The
``sine`` and ``skew`` rows were run without mismatch in CI; four sine parts
and the skew bench's samples were run outside it (``doc/model.rst``). The
configuration has no bench for supply rejection.
