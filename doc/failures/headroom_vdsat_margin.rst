Saturation margins below 50 mV at the slow corners
===================================================

The array's headroom target is a V_DS of at least V_DSAT + 50 mV for every
source and cascode. The linearity bench takes V_DSAT as the model's own
saturation voltage (PSP ``vdss``), which stays well above the overdrive: 0.215
V for a source unit at an overdrive of 0.20 V, and 0.16 V for a cascode at an
overdrive of only 0.08 V, at ss, 1.08 V, 85 C. With the switch common node at
0.64 V there, the source and cascode together have 0.44 V, which leaves about
55 mV for both margins. The first cascode bias (triode replica 6 um wide) put
the source 62 mV above V_DSAT and the cascode 49 mV below it, with an
estimated switch in place of the real one. The replica was widened to 8.5 um
and the cascodes to 256 um an MSB cell, which balances the two at ss, 85 C:
over 100 samples at ss_hot the linearity bench reads 23 to 39 mV at the
sources and 17 to 36 mV at the cascodes. At ss_cold (2 samples) it reads 16 to
27 mV at the sources and 75 to 88 mV at the cascodes. The 50 mV target against
``vdss`` is therefore not met at the slow corners. Against the overdrive it is
met at ss, 85 C (source 52 mV, cascode 113 mV) but not at ss, 0 C, where the
source has 30 mV, because the triode replica tracks the source's saturation
voltage only roughly over temperature. The output impedance at full scale
stays at 3 MOhm at ss, 85 C, far above the 250 kOhm needed. Meeting the target
against ``vdss`` needs a common node near 0.59 V at ss, 85 C, or wider sources
(more gate capacitance on the reference filter).

The margins were not recovered in the corner work that followed. With the
current cells the linearity bench reads 24 to 33 mV at the MSB sources and
cascodes at ss_hot (seeds 1 to 3) and 18 to 27 mV at the sources at
ss_cold, and the crossing ss_hot_highres (1.8 mA) reads 29 mV at the
sources.

Attempts on the present cells
-----------------------------

The widened replica and cascodes above are the first attempt. Five more
changes were run on copies of commit ``539a97f`` with the cells patched, and
none of them is in the repository. Every figure in the first table comes from
``signoff sim signoff/kedrin.toml linearity --corner ss_hot,ss_cold --samples
0 -j 2``, which runs the schematics. ``xpa`` is the triode source replica in
``kd_casbias`` (8.5 um on the commit), and the margins are those of the MSB
cells in millivolts. The middle cells read within 1 mV of them in every run.

.. list-table::
   :header-rows: 1

   * - Change
     - ss_hot source
     - ss_hot cascode
     - ss_cold source
     - ss_cold cascode
   * - None (commit ``539a97f``)
     - 32.3
     - 28.4
     - 25.9
     - 80.8
   * - A: MSB switch 210 um (21 fingers), middle switch 13.1 um
     - 33.6
     - 64.8
     - 26.8
     - 112.4
   * - A with ``xpa`` 7 um
     - 59.9
     - 38.3
     - 49.4
     - 89.7
   * - B: every source unit 40 x 1.6 um in place of 28 x 2.3 um (same area),
       replicas and binary sources scaled alike, ``xpa`` 12.2 x 1.6 um
     - -10.8
     - 109.2
     - -7.9
     - 148.7
   * - C: every cascode 1.5 times wider (384 um an MSB cell), cascode
       replica ``xpc`` 24 um
     - 50.6
     - 19.1
     - 41.1
     - 74.0
   * - D: MSB switch 280 um (28 fingers), middle switch 17.5 um, ``xpa``
       6.8 um
     - 64.8
     - 56.7
     - 53.5
     - 105.7
   * - E: D with the cascodes of C, ``xpa`` 7.2 um
     - 75.4
     - 55.4
     - 62.1
     - 105.7

The same bench at tt and ff_cold gives 46.5 and 58.8 mV at the sources on
the commit, so the source misses 50 mV at tt as well. D gives 76.0 and
87.3 mV there, and E gives 83.9 and 93.4 mV, with every cascode above 230 mV.
DNL and INL stay at 0.031 to 0.044 LSB in every row and at every corner
(B lowers them to 0.027 LSB), and full scale moves by less than 0.5 %
(2.198 mA at ss_hot on the commit, 2.208 mA with E).

With mismatch, ``--samples 3`` reads 24.4 to 33.4 mV (source) and 24.1 to
34.7 mV (cascode) at ss_hot on the commit, and 17.6 to 27.0 mV at the ss_cold
sources. D reads 56.1 to 66.2 and 52.5 to 64.0 mV at ss_hot, but 44.3 to
54.9 mV at the ss_cold sources. E with ``--samples 30`` reads 67.0 to 80.5 mV
(source) and 47.5 to 62.6 mV (cascode, sigma 4.0 mV) at ss_hot, and 53.1 to
67.4 mV at the ss_cold sources, with a DNL and INL yield of 1 at both corners.

The wider switch costs speed at the switch gates. The skew bench on the
schematic (``signoff sim signoff/kedrin.toml skew --corner
tt,ss_hot,ss_cold,ff_cold --schematic -j 2``) gives the following for E,
against the commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit ``539a97f``
     - E
   * - ``skew_ps`` (tt, ss_hot, ss_cold, ff_cold)
     - 0.43, 4.79, 3.00, 1.18
     - 0.76, 4.60, 3.67, 2.59
   * - ``cn_excursion_mv`` (same corners)
     - 80.9, 80.3, 75.9, 85.5
     - 90.0, 91.6, 86.1, 96.7
   * - ``clk_to_gate_ps`` at ss_hot
     - 1315
     - 1347

The switch's own margin falls from 203 to 179 mV at ss_hot, far above what it
needs.

Analysis
--------

The source and cascode share the voltage between ``vdda`` and the switch
common node, and the switch's gate-source voltage at full current sets that
node. The replica only divides the room between the two, as the ``xpa`` rows
show, so the sum of both margins is the figure to raise. At ss_hot it is
61 mV on the commit and must be about 110 mV, because the source loses 11 to
13 mV from 85 C to 0 C in A, D and E. Wider cascodes add 9 mV. Shorter,
wider sources lower their saturation voltage, but the triode replica then no
longer tracks them.
By square law their overdrive also falls from 0.20 to about 0.14 V, which
would raise the current mismatch of one LSB by about 40 % at the same area.
Doubling the switch width adds about 60 mV to the sum and is the only change
with enough reach. With the cascodes of C it meets 50 mV at all four corners
in the nominal sample, but in 30 mismatch samples the ss_hot cascode margin
still goes down to 47.5 mV.

The target is within reach in the nominal sample of the schematic with E, at
the price of twice the switch gate capacitance. That raises the common-node
excursion by 9 to 11 mV and delays the switch gates by about 30 ps at the slow
corners, where the segment timing is already missed. E is not adopted. It
needs the MSB slice redrawn (switches twice as wide and cascodes 1.5 times
wider), the middle cells' dummy gate loads rescaled to the new switch, and the
extracted skew, steps, sine and latch runs at all four corners. This stays
open.
Adopted change
--------------

Change E is adopted with the redrawn slice (commit ``0f82fb4``): the MSB
switch is 280 um wide in 28 fingers of 10 um, the middle switch 17.5 um in two
fingers, every cascode 1.5 times wider (384 um an MSB cell, ``xcr`` 96 um) and
``xpa`` 7.2 um, ``xpc`` 24 um. The binary switches, the gate-load dummies of
the middle and binary cells and their feedthrough trims were scaled with the
MSB switch. That left the segments stepping 132 to 204 ps apart and the sine
missing SNDR; commit ``b988513`` drops the dummies and retrims the
feedthrough and the slice's clock branch (``doc/failures/segment_timing.rst``).

A first cut drew the 280 um switch as 14 fingers of 20 um, so that the slice
kept one switch row at its former pitch. ``signoff sim signoff/kedrin.toml
linearity --corner ss_hot,ss_cold --samples 0`` read 74.5 mV at the MSB
sources but only 29.0 mV at the MSB cascodes at ss_hot. The wider fingers need
more gate drive for the same current in this kit's model, so the common node
sits higher. With 28 fingers of 10 um the same command reads:

.. list-table:: Saturation margins (mV), nominal sample, schematic, commit ``0f82fb4``
   :header-rows: 1

   * - Corner
     - MSB source
     - MSB cascode
     - Middle source
     - Middle cascode
     - MSB switch
   * - ss_hot
     - 75.3
     - 56.0
     - 75.3
     - 56.3
     - 179.9
   * - ss_cold
     - 61.9
     - 106.4
     - 62.0
     - 106.7
     - 236.4

Every source and cascode margin holds 50 mV at both slow corners in the
nominal sample. The middle switch needed two fingers for the same reason
(46.2 mV at its cascode with one 17.5 um finger). The longer switch row sets
the slice's pitch at 68.0 um (63.4 um with 20 um fingers).

Over the 100 fixed-seed samples of the ``dnl_yield`` row at ss_hot (the
sign-off run of commit ``144acfe``, ``.ci/run`` in a fresh clone, schematic),
the MSB sources keep 66.9 to 82.9 mV and the middle sources 65.7 to 82.5 mV.
The cascodes keep 46.2 to 63.5 mV (MSB, mean 56.4, sigma 3.6) and 45.0 to
62.3 mV (middle, mean 55.6, sigma 3.6), and 8 of the 100 samples have a
cascode under 50 mV. The nominal sample meets the plan's 50 mV, and a part
falls short of it at ss_hot in about one case in twelve. That stays in
``signoff/pending`` (``saturation_margins``).
