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
       the masters, at every corner.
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
       start-up bench is not built yet (pending).
   * - R5
     - A low-threshold switch leaves saturation at ff, 85 °C, 1.08 V, where
       the output reaches 0.22 V against a threshold near 0.25 V.
     - minor
     - The switch length places its threshold between 0.32 V (ff, 85 °C) and
       0.49 V (ss, 0 °C). Body at ``vdda``.
     - The crossing run at ff, 85 °C, 1.08 V prints the switch saturation
       margin. It comes with the corner crossings (pending).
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
       model's agreement goal comes with the model (pending).
   * - R9
     - A Miller amplifier loaded with the whole 55 pF gate line and the
       replica's loop gain of 3 needs a compensation capacitor near 60 pF.
     - minor
     - The amplifier drives the replica gate alone, and the gate line hangs
       behind R_f of rppd.
     - The ``stability`` row at every corner. The stability bench is not
       built yet (pending).
   * - R10
     - A fault with every cascode gate tied to VBP keeps the sources
       saturated, so the INL row would still pass and the fault would fail CI.
     - serious
     - The circuit fault that moves the model's current errors is one MSB
       cell built from 15 units instead of 16.
     - Its ``[[fault]]`` entry, caught by ``dnl_yield``, and a recorded model
       run on the faulted copy. The faults come with the model (pending).

The reviewers found these sound: the segment weights and currents, bin 7 of
128 for 10.9375 MHz, R_set of about 4.8 kΩ at 0.30 V, the input range of the
reference amplifier, the matching coefficients against the kit, the INL bow
formula, the power budget (3.8 to 3.9 mW) and the CPU time of a whole run.
