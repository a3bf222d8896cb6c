Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part
in it and who worked from the specification and the plan alone. They worked
concrete cases through it by hand and with numpy models of cell currents and
ideal code records, and ran no circuit simulation. The plan was then fixed. Each
finding below keeps its number, and its last column names the bench or run that
covers it. Where that bench is not built yet, the row names the part that will
bring it, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Decoder outputs updated on the falling edge, which also closes the
       master latch. Hold slack at ff, 0 °C is about −0.1 to 0 ns, and at the
       511 to 512 carry an MSB cell can take the new word while the middle
       cells keep the old one (a 128 LSB error).
     - serious
     - Both decoder registers on the rising edge. Masters close on the falling
       edge. CK and CKB from ``kd_clkdrv`` do not overlap.
     - The ``sine`` bench prints ``setup_margin_ns`` and ``hold_margin_ns`` at
       the masters, at every corner. The ``decoder`` bench checks the
       two-cycle latency in Icarus, and the ``flow`` bench times the routed
       decoder at the slow and fast corners (``doc/flow.rst``).
   * - R2
     - At ss, 1.08 V, 0 °C an NMOS pass gate lifts the rising latch node to
       about 0.45 V, below a balanced buffer's threshold. The weak latch
       finishes the edge 40 to 80 ps later, so the switch gates move apart
       with opposite signs on the two data edges.
     - serious
     - Long-channel pass gates, and a buffer threshold placed where both latch
       nodes cross together. Transmission gates only as a recorded change.
     - The ``latch`` bench prints ``rise_margin_mv`` over 200 samples at
       ss_cold and ss_hot. The ``skew`` row runs at every corner.
   * - R3
     - Headroom is tightest at ss, 1.08 V, 85 °C with low rppd (2.2 mA). The
       first corner set ran that corner with high rppd only.
     - serious
     - The ss_hot corner uses low rppd, and both slow corners are in the
       headroom budget.
     - The source and cascode saturation margins (V_DS less the model's
       V_DSAT) are printed by the ``linearity`` bench at ss_hot and by the
       ``sine`` bench at every corner, ss_hot and ss_cold among them.
   * - R4
     - With the replica under both VBP and VBC and VBC made from a copy of
       that current, a supply ramp can leave zero current in the loop, and a
       flat zero passes a plain start-up row.
     - serious
     - ``kd_casbias`` is fed from a PMOS on VBP alone. The start-up bench
       prints 1000 where the final current is outside 1.7 to 2.3 mA or still
       moving.
     - The ``startup`` row at every corner, and a recorded run with
       ``kd_casbias`` fed through a VBC cascode, which must fail the row. The
       start-up bench is ``benches/startup.sp``, and the recorded run is
       ``make startup-r4`` (``doc/startup_r4.rst``).
   * - R5
     - A low-threshold switch leaves saturation at ff, 85 °C, 1.08 V, where
       the output reaches 0.22 V against a threshold near 0.25 V.
     - minor
     - The switch length places its threshold between 0.32 V (ff, 85 °C) and
       0.49 V (ss, 0 °C). Body at ``vdda``.
     - The ``linearity`` bench prints ``msb_switch_margin_mv`` and
       ``msb_switch_vth_mv`` at full scale, and ``make crossings`` runs it at
       ff, 85 °C, 1.08 V with low rppd (``doc/crossings.rst``).
   * - R6
     - An MSB source drawn as one device carries the whole 2 nm length error
       of one instance, σ(DNL) grows from 0.16 to 0.22 LSB, and the 95 of 100
       yield row becomes a coin toss.
     - serious
     - An MSB source is 16 unit instances and the replica 4. The matching
       budget counts ΔL and ΔW.
     - The ``dnl_yield`` and ``inl_yield`` rows, 100 samples at ss_hot.
   * - R7
     - Six distortion lines were added in power and quantization was left
       out. The ideal codes alone give about 70 dBc SFDR, and errors locked to
       code transitions add in amplitude.
     - serious
     - A per-bin amplitude budget from the 70 dBc floor, −72 dBc for each
       transition-locked item, and a 62 dBc target at typical.
     - The ``sine`` bench prints ``sfdr_ideal_dbc`` beside ``sfdr_dbc``, and
       the ``sfdr`` row runs at every corner.
   * - R8
     - Identical buffers cross near mid-supply, where both switches are almost
       off, and an MSB cell's common node rises by I·t/C, a glitch locked to
       the code steps that the model had no term for.
     - serious
     - The common-node excursion is held to 50 mV at ss, 0 °C by edge rate
       and node capacitance. The model takes each cell's glitch charge.
     - The ``skew`` bench prints ``cn_excursion_mv`` at every corner. The
       ``model`` bench takes each segment's held-back charge and its return
       time from the steps of the whole DAC, and the goal
       ``model_hd2_se_error_db`` holds its single-ended HD2 within 3 dB of
       the transistors' (``doc/model.rst``).
   * - R9
     - A Miller amplifier loaded with the whole 55 pF gate line and the
       replica's loop gain of 3 needs a compensation capacitor near 60 pF.
     - minor
     - The amplifier drives the replica gate alone, and the gate line hangs
       behind R_f of rppd.
     - The ``stability`` row at every corner, from ``benches/stability.sp``
       (loop gain by Tian's method, broken at ``rep``).
   * - R10
     - A fault with every cascode gate tied to VBP keeps the sources
       saturated, so the INL row would still pass and the fault would fail CI.
     - serious
     - The circuit fault that moves the model's current errors is one MSB
       cell built from 15 units instead of 16.
     - Its ``[[fault]]`` entry in ``signoff/kedrin.toml``, caught by
       ``dnl_yield``. ``make model-fault`` runs the ``model`` bench on the
       faulted copy beside the clean one (``doc/model.rst``).

The reviewers found these sound: the segment weights and currents, bin 7 of
128 for 10.9375 MHz, R_set of about 4.8 kΩ at 0.30 V, the input range of the
reference amplifier, the matching coefficients against the kit, the INL bow
formula, the power budget (3.8 to 3.9 mW) and the CPU time of a whole run.

A second review, of the revised plan and the first cut, found R11 to R14 in
the plan and F1 to F6 in the circuits and benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - A complement gate wire 40 µm longer adds about 8 fF to a gate of
       1.5 pF, so the planted layout fault would move the skew by well under
       1 ps and never be caught.
     - serious
     - The fault lengthens a small node of the complement path downstream of
       the latch, and its detour is sized from a recorded run on the
       extracted slice that shows at least 10 ps of skew at some corner.
     - ``fault_latch_node_wire`` in ``signoff/kd_msb_slice.toml``, caught by
       the slice's ``skew`` row. The sizing run is in ``doc/layout.rst``.
   * - R12
     - A fault that patches ``kd_lds.sp`` alone leaves the drawn slice
       unchanged, so the skew bench on the extracted slice never sees it.
     - serious
     - The patch changes ``kd_lds.sp`` and the layout script alike, and the
       fault's build redraws the slice.
     - ``fault_latch_extra_inverter`` in ``signoff/kedrin.toml``, with
       ``build = "make layout"``, caught by ``skew``.
   * - R13
     - The slice's own configuration lists the slice alone, so its
       schematic lacks ``kd_lds`` and ``kd_sw_msb`` and LVS cannot run.
     - serious
     - The slice's ``[[cell]]`` names the slice, latch and switch files
       together, and the skew deck includes the blocks around the slice.
     - The ``drc``, ``lvs`` and ``pex`` items of ``signoff/kd_msb_slice.toml``.
   * - R14
     - The extracted slice, three faults and the new benches bring CI to 40
       to 55 minutes on 8 cores.
     - serious
     - Linearity is computed by superposition of each cell's current, and
       the latch bench writes twice of each polarity.
     - The measured CI time, in the README.
   * - F1
     - A middle cell's output step lagged an MSB cell's by about 90 ps at tt
       and the 1 LSB cell's by about 1 ns, which raised every odd bin at
       ff_cold (SFDR 52.1 dBc).
     - serious
     - The middle and binary switches are the MSB switch scaled to their
       currents, and the clock branches were resized
       (``doc/failures/segment_timing.rst``). On the schematic the middle and
       4 LSB cells then step within 10 ps of the MSB cell at every corner.
       With the slice extracted the plan's 10 ps is missed at the slow
       corners (the middle cell 15.4 and 24.4 ps, the 1 LSB cell 36.6 and
       45.3 ps, the bench's worst direction). Three recorded attempts with
       branch loads and trims traded one corner against another, and this
       stands in ``signoff/pending``. The SFDR of 52.1 dBc was itself read by a
       spectrum that aliased the switching glitches
       (``doc/failures/sine_extracted_slice.rst``).
     - The ``steps`` bench prints each segment's step time against the MSB
       cell's at every corner.
   * - F2
     - The switch-gate skew changed sign with the corner (7.3 ps at ss_hot,
       6.0 ps at ff_cold), because the rising latch node crawled up through
       an NMOS source follower and the first buffer stage had a special
       threshold, so sizing traded one corner for another.
     - serious
     - The slave writes through CMOS transmission gates from a local clock
       pair, the weak latch has keepers of equal strength, and every buffer
       stage is a plain inverter with P/N = 2. This is a recorded change of
       the published latch (``doc/failures/lds_skew_corners.rst``).
     - The ``skew`` row at every corner, on the extracted slice, and the
       crossings at sf and fs (``doc/crossings.rst``).
   * - F3
     - The sine deck solves at reltol 1e-3, looser than the sign-off 1e-4,
       which cost up to 1 dB at ff_cold on the first cut.
     - minor
     - The worst corner is rerun once at 1e-4 with the slice extracted, and
       the bench takes the tighter setting where a row's margin is under
       1 dB.
     - Rerun at 1e-4 (KLU kept) with the slice extracted, commit ``28d8ba9``,
       at tt and at ss_cold, the corner of least margin: SFDR 71.24 and
       69.25 dBc, SNDR 62.65 and 60.14 dB, against 71.26 and 68.82 dBc, 62.51
       and 59.91 dB at 1e-3. The rows keep more than 9 dB of margin, so the
       bench stays at 1e-3 (``doc/failures/sine_cpu_time.rst``).
   * - F4
     - The latch bench fed the switch from an ideal 250.2 µA source.
     - minor
     - The switch is fed from the array's MSB cell with its bias.
     - ``benches/latch.sp`` (``doc/failures/latch_bench_real_source.rst``).
   * - F5
     - Source and cascode saturation margins were 26 to 32 mV at the slow
       corners against the plan's 50 mV.
     - serious
     - The MSB switch is twice as wide in 10 um fingers, every cascode 1.5
       times wider and the triode replica 7.2 um. The ``linearity`` bench
       reads at least 56.0 mV at ss_hot and 61.9 mV at ss_cold in the
       nominal sample, schematic, commit ``0f82fb4``
       (``doc/failures/headroom_vdsat_margin.rst``).
     - The ``sine`` bench at ss_hot and ss_cold, and the margins printed by
       the ``linearity`` and ``sine`` benches.
   * - F6
     - The skew and latch benches reached their operating point only
       through the transient fallback, which can leave a latch metastable.
     - serious
     - Both decks set every latch and master in the state that its data
       leave (``.ic``) and guess the clock driver and bias (``.nodeset``).
       The latch post script fails a run that needed stepping.
     - Every run of ``skew`` and ``latch`` (``doc/failures/latch_operating_point.rst``).

A review of the plan's section on parts and drawn blocks found R15 to R20,
and the work on them found F7 to F9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - Skew sigma sized at tt does not hold at ss_cold, where the delays are
       about 1.6 times longer.
     - serious
     - Each corner's sigma and nominal skew measured on the slice before and
       after the change, and the budget (5 ps − \|nominal\|)/2.7 printed.
     - ``make skew-mismatch`` (``doc/failures/skew_mismatch.rst``).
   * - R16
     - The final PMOS traded sf_cold against fs_hot, because the rising gate's
       path had three PMOS-driven edges and the falling one three
       NMOS-driven ones.
     - serious
     - Five buffer stages from the opposite latch node, and a final stage at
       the effort of stage 4 (``doc/failures/lds_buffer_balance.rst``).
     - The ``skew`` bench at the four corners and seven crossings on the
       extracted slice (``doc/crossings.rst``).
   * - R17
     - The reservoir sized at ss_cold misses 50 mV at the crossings.
     - serious
     - 2.2 pF, sized at ff_cold with the crossings' margin after the switch
       was settled.
     - ``cn_excursion_mv`` at the four corners and seven crossings, 37.5 mV
       at most (``doc/failures/common_node_excursion.rst``).
   * - R18
     - Differential HD2 of a part is set by the MSB source currents.
     - serious
     - The current-only record first; the array's gate area is taken when
       the array is drawn.
     - ``make model-mismatch`` (1000 model samples at tt and ss_hot, each
       cell's current and its four switch edges drawn) and ``make
       sine-mismatch`` (four transistor samples at tt, each paired with the
       model through its 25 cell currents fitted from its own settled levels),
       ``doc/model.rst``, section "Distortion of real parts".
   * - R19
     - The 128-sample record's quantization floor hides the model's own
       spurs.
     - serious
     - Agreement judged on the DAC's own spurs, HD2 and HD3.
     - ``own_spur_dbc`` of the ``sine`` post, tested on a synthetic record
       with a known added spur (``tests/test_spectrum.py``), and ``make
       sine-sweep`` (3, 7, 13 and 31 cycles at tt on the drawn array beside
       the model, ``doc/model.rst``).
   * - R20
     - A drawn array raises a sine corner towards the bench's time limit.
     - serious
     - Time the sine on the drawn slice and record it.
     - The CPU time of the CI run, in the README and ``bench_cpu_time`` of
       ``signoff/pending``.
   * - F7
     - Over mismatch the worst skew of the seven cells was 4.2 to 10 ps at
       tt and up to 19.8 ps at ss_hot, because the kit's length and width
       errors, drawn once a device, dominated the small buffer devices.
     - serious
     - Stages 1 to 4 drawn as four narrow fingers, which the extraction makes
       separate devices, and the write path twice as wide
       (``doc/failures/skew_mismatch.rst``).
     - ``make skew-mismatch`` at tt (100 samples), ss_cold and ff_cold
       (30 samples each).
   * - F8
     - No run showed whether NMOS pass gates, as the published cell has
       them, still write the latch at 1.08 V.
     - minor
     - The published cell is a patch applied to a copy, run beside the
       product's transmission gates.
     - ``make published-latch`` (``doc/datasheet.rst``).
   * - F9
     - The drawn slice's clock spine slowed the MSB cells against the middle
       and binary cells, which are still schematics. With the redrawn slice
       and its 2.75 times wider branch driver it turned round: the MSB cells
       stepped 132 to 204 ps before the others, and the whole DAC missed
       SNDR (47.96 to 48.58 dB).
     - serious
     - The middle and binary switches lose their gate-load dummies and get
       retrimmed feedthrough. Closed on the drawn array: the low slice and the
       clock driver are drawn, the low latches take ``kd_lds_light``, the
       three clock branches rise together, and the trims are set on the
       extracted blocks. The middle and 4 LSB cells step within 7.7 ps of the
       MSB cells at the four corners. The 1 LSB cell reads up to 15.8 ps
       late at ss_cold (``signoff/pending``).
     - The ``steps`` bench at four corners on commit ``f3c692a``
       (``doc/failures/segment_timing.rst``, section "Drawn array") and the
       ``sine`` rows of the CI run.

The distortion records found F10 and F12.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F10
     - The 128-sample record's ideal codes alone give 70.4 to 71.9 dBc of
       SFDR at 3, 7, 13 and 31 cycles, so SFDR read the record's
       quantization as much as the circuit, and agreement on SFDR hid the
       model's own spurs.
     - serious
     - The ``sine`` post prints the DAC's own largest spur: the output's
       coherent spectrum less the ideal codes' spectrum of the same record,
       scaled and delayed to the fundamental. Model and transistors are
       compared on it, on HD2 and on HD3, tone by tone.
     - ``own_spur_dbc`` and ``own_spur_bin`` of every ``sine`` run, the
       synthetic test in ``tests/test_spectrum.py``, and ``make sine-sweep``.
   * - F12
     - The model read the differential HD3 6 to 17 dB weaker than the
       transistors, more so as the tone rose, because it had no term for
       the charge that a cell's common node takes from the output it joins.
       The node settles at a level that follows the output it is steered to
       (about 9 mV/V), so every turn moves C_n kappa (v_F − v_T) of charge.
     - serious
     - The model bench runs the ``steps`` deck at held codes 2, 450 and 882
       and fits each segment's charge transfer g = C_n kappa / I against the
       model, and the model moves both steps of every turn by g (v_F −
       v_mid). The admittance block reads the drawn slices.
     - ``make sine-sweep``: HD3 within 0.41 to 0.84 dB of the transistors at
       4.69 to 48.44 MHz (``doc/model.rst``).

Planted faults
--------------

Each planted fault is a slip that a designer could make, kept as a patch in
``tests/faults/`` that sign-off applies to a copy of the project. Every one
must make its row fail, or the sign-off run fails.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``fault_msb_fifteen_units``
     - One MSB cell of ``kd_array`` built from 15 units instead of 16 (R10)
     - ``dnl_yield``, 100 samples at ss_hot. ``make model-fault`` shows the
       model's figures move on the same copy.
   * - ``fault_latch_extra_inverter``
     - The complement taken through an extra inverter, in ``kd_lds.sp`` and
       in the layout script, as in the older latch (R12)
     - ``skew``, on the redrawn and extracted slice
   * - ``fault_latch_node_wire``
     - The first buffer node of the complement path (``b1``) in one cell of
       the slice drawn with a 176 um meander that its true twin lacks (R11)
     - ``skew`` of ``signoff/kd_msb_slice.toml``
   * - ``fault_low_slice_wire``
     - ``b1`` of middle cell 14 of the low slice drawn with a Metal4 meander
       of six 18 um arms that its true twin lacks
     - ``skew`` of ``signoff/kd_low_slice.toml``
   * - ``fault_decoder_off_by_one``
     - The middle thermometer of ``rtl/kd_decoder.sv`` one code off
     - ``decoder_bench``

