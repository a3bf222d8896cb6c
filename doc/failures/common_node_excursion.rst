Common-node excursion of the MSB switch
=======================================

In the first skew run (tt, schematic) the common node of every MSB cell rose
by 237 mV while the switch gates crossed. The identical buffers cross the
gates at mid-supply, where both PMOS switches are off (the switch conducts
only below about 0.17 V of gate voltage), and for about 60 ps the 250 uA cell
current charges the small cascode-drain capacitance alone.

A 0.6 pF MIM capacitor from the common node to ``vdda`` was added inside
``kd_sw_msb``. The skew bench then gives 84 mV at tt, 79 mV at ss_cold,
79 mV at ss_hot and 96 mV at ff_cold, still above the 50 mV target at
ss, 0 C. The middle and binary switches have since been given the same
capacitor scaled by their current (38 fF in ``kd_sw_mid``), so their common
nodes move as the MSB cell's does.

Attempts on the present cells
-----------------------------

The 0.6 pF capacitor is the first attempt. The changes below were run on
copies of commit ``539a97f`` with the cells patched, and none of them is in
the repository. Every figure comes from ``signoff sim signoff/kedrin.toml skew
--corner ss_cold,tt --schematic -j 2`` (or the four corners where listed),
which runs the schematic of the MSB slice and not its extracted layout. The
final buffer stage of ``kd_lds`` is ``xa4``/``xb4`` (PMOS 50.4 um, NMOS
22 um on the commit).

.. list-table::
   :header-rows: 1

   * - Change
     - ``cn_excursion_mv`` ss_cold, tt
     - ``skew_ps`` ss_cold, tt
   * - None (commit ``539a97f``, 0.6 pF)
     - 75.9, 80.9
     - 3.00, 0.43
   * - MIM 1.0 pF (25.8 um square)
     - 52.4, 55.8
     - 3.45, 0.74
   * - A: MIM 1.2 pF (28.3 um square)
     - 45.2, 48.1
     - 3.58, 0.83
   * - B: final stage twice as wide (PMOS 100.8 um, NMOS 44 um)
     - 87.8, 93.5
     - 11.43, 7.99
   * - C: final NMOS alone twice as wide (44 um), which lowers the gate
       crossing
     - 48.9, 49.5
     - 27.49, 18.27
   * - D: A with the final PMOS at 53 um
     - 46.9, 50.0
     - 0.55, 1.72
   * - E: MIM 1.4 pF (30.6 um square), final PMOS 56 um
     - 42.8, 45.5
     - 3.61, 3.73

At ss_hot and ff_cold the commit gives 80.3 and 85.5 mV with 4.79 and
1.18 ps of skew. A gives 48.0 and 51.1 mV, but its skew at ss_hot is 5.46 ps,
over the 5 ps row. D gives 49.7 and 53.1 mV with 2.33 and 2.25 ps, and E gives
45.4 and 48.6 mV with 2.03 and 3.65 ps, so D and E hold the skew row at all
four corners. No change moved ``branch_skew_ps`` by more than 0.02 ps, and
``clk_to_gate_ps`` moved by at most 5.1 ps in every row except B (23 ps later
at ss_cold).

The final PMOS sets the centring of the two crossings, and it is steep. With
1.2 pF at ss_hot it gives 12.81 ps of skew at 45 um, 5.46 ps at 50.4 um,
2.33 ps at 53 um and 2.13 ps at 56 um, while the excursion rises from 44.3 to
51.6 mV over the same range.

The wider switch that recovers the saturation margins
(``doc/failures/headroom_vdsat_margin.rst``, its change E) raises the
excursion again. On top of it, 1.4 pF with a 56 um final PMOS gives 53.8 mV
at ss_cold and 6.16 ps of skew at tt. With 1.8 pF (34.6 um square) and a
53 um final PMOS it gives 44.6, 45.3, 42.5 and 48.6 mV with 2.72, 1.71, 0.75
and 3.85 ps of skew at tt, ss_hot, ss_cold and ff_cold, and with 50.4 um the
skew reaches 6.39 ps at ss_hot.

Analysis
--------

The rise is the cell current integrated over the time both switches are off,
divided by the node's capacitance, so only a larger capacitor or a shorter off
time can lower it. A larger final stage does not shorten the off time. It
loads the third stage with a taper of 6 in place of 3, and B delayed the gates
by 23 ps and raised the excursion, which points to slower edges. Lowering the
crossing does shorten it, but the rise and fall then differ by the same amount
that the skew row measures. The capacitor works, and 1.2 pF meets 50 mV at ss,
0 C (46.9 mV in D) once the final PMOS is re-centred, with every skew figure
at or below 2.33 ps. The cost is 400 um2 more MIM in every MSB cell (and
matching capacitors in the middle and binary cells to keep their nodes moving
alike) and a re-centring of the final buffer that must be repeated whenever
the gate load changes.

D is a fix on the schematic and is not adopted. It needs the MSB slice
redrawn (``layout/kd_msb_slice.py`` with the larger capacitor and the new
final PMOS), the final PMOS re-centred on the extracted slice, and the skew,
steps, latch and sine runs at all four corners. The crossings must be run
again too, because the final PMOS also centres the sf and fs crossings, and a
52 um final PMOS once missed the skew row at sf_cold (5.96 ps,
``doc/crossings.rst``). This stays open until then.

Adopted change
--------------

With the switch of ``doc/failures/headroom_vdsat_margin.rst`` (change E in
10 um fingers) and the five-stage buffer of ``doc/failures/lds_buffer_balance.rst``,
whose final stage is twice as strong as before, the reservoir was sized for the
worst crossing. On the schematic a 1.8 pF capacitor gave 49.6 mV at ff_cold
before the final stage was doubled, too close to 50 mV with the crossings up
to 15 % above ff_cold. The cell now carries 2.2 pF (``cap_cmim`` 38.3 um
square), and the middle and binary switches the same capacitor divided by
their share of the current (137, 69, 34 and 17 fF).

On the extracted slice (``signoff sim crossings/crossings.toml skew`` at the
four corners and seven crossings, commit ``0f82fb4``), ``cn_excursion_mv``
is 29.9 to 37.5 mV, the largest at ff_hot_low, so every corner and crossing
holds 50 mV with 12 mV to spare.
