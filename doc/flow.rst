Decoder in the stock flow
=========================

The decoder (``rtl/kd_decoder.sv``) registers the 10-bit code and the 25
thermometer outputs on the rising edge of ``clk``, with an asynchronous
active-low reset (``rst_n``). It is taken from RTL to a routed layout by the
OpenROAD-flow-scripts flow installed in ``$FLOW_HOME``, on the ``ihp-sg13g2``
platform with the ``sg13g2_stdcell`` library, and the routed design is then
timed at 200 MHz. The design configuration, constraints and script are in
``flow/``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``config.mk``
     - design configuration for the flow
   * - ``kd_decoder.sdc``
     - clock, port delays, driver and load
   * - ``make_tracks.tcl``
     - routing tracks on the cell grid
   * - ``fastroute.tcl``
     - global routing layers and their adjustment
   * - ``kd_decoder.py``
     - runs the flow, times the result and prints the figures

Running the flow
----------------

Run ``make flow`` to take the decoder through the flow into ``build/flow``, or
run the bench under sign-off::

   signoff sim signoff/kedrin.toml flow --corner tt --out /tmp/flow-sim -j 1

The script calls ``make -f $FLOW_HOME/Makefile`` with ``WORK_HOME`` set to the
run folder and ``NUM_CORES=2``, so the flow's results, logs and reports stay
there. It then opens ``6_final.odb`` with the flow's ``6_final.spef`` in
OpenROAD, once for each corner with that corner's Liberty alone, propagates
the clock and applies a derate of 0.95 early and 1.05 late to cell and net
delays. The Liberty files are the kit's own, from
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib``:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Corner
     - Liberty
   * - slow
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``
   * - fast
     - ``sg13g2_stdcell_fast_1p32V_m40C.lib``

The flow repairs at the same two corners (``CORNERS = slow fast``) from the
same files. The script prints three figures:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``setup_slack_ns``
     - worst setup or recovery slack over both corners
   * - ``hold_slack_ns``
     - worst hold or removal slack over both corners
   * - ``route_violations``
     - ``detailedroute__route__drc_errors`` from the flow's ``5_2_route.json``

The run stops with an error if the flow fails, if a report or the timing line
is missing or unreadable, if a slack is infinite (a path left unconstrained),
or if a signal net has no parasitics. Only the clock tree's dummy loads
(``clkload*``), whose outputs are left open, are allowed to lack them.

Constraints
-----------

The clock is 5 ns on ``clk``. Port delays are counted from the clock edges at
the ``clk`` pin, where the DAC's benches time the decoder.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Ports
     - Constraint
   * - ``code[9:0]``, ``rst_n``
     - input delay 0.5 ns (both earliest and latest), driven by ``sg13g2_buf_4``
   * - ``t[24:0]``
     - output delay 1.0 ns (latest) and 0 (earliest) against the falling edge,
       10 fF load

The codes change 0.5 ns after the rising edge in the benches, so the input
delay is that value for both setup and hold. Each output drives the master of
one latch and switch driver (``kd_lds``). The master is open while the clock is
high and closes on the falling edge, 2.5 ns after the rising one. The outputs
must be settled 1 ns before that edge, which leaves the master 1 ns to settle,
so they must arrive within 1.5 ns of the rising edge. The 10 fF load stands
for the latch input (about 2 fF) and the wiring across the array.

Flow settings
-------------

The settings that differ from the platform's defaults are:

- ``SYNTH_HDL_FRONTEND = slang``, because the RTL is SystemVerilog.
- ``HOLD_SLACK_MARGIN`` and ``SETUP_SLACK_MARGIN`` of 0.1 ns, because the flow
  repairs without the 5 % derate.
- ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``. The Liberty fanout
  limit of 8 applies to clock nets too.
- Routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the
  cells' grid, and a global routing layer adjustment of 0.3.
- ``PLACE_DENSITY = 0.6``. At the platform's 0.65 one Metal3 spacing violation
  held the detailed router until its 28th iteration (136 s against 6 s).
- Filler cells only (``sg13g2_fill_1``, ``sg13g2_fill_2``), no decap cells.

Results
-------

The figures below are from commit ``e3e7308``, run with::

   signoff sim signoff/kedrin.toml flow --corner tt --out /tmp/wt-flow-sim -j 1

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - Limit
   * - Setup slack (ns)
     - 0.6392
     - 1.1368
     - ≥ 0
   * - Hold slack (ns)
     - 0.2626
     - 0.1138
     - ≥ 0
   * - Detailed-routing violations
     - 0
     -
     - 0

The worst setup path is the register of ``t[10]`` to its output port at the
slow corner. The worst hold path is ``code_q[0]`` to ``t[24]`` at the fast
corner, a register-to-register path that is a direct connection in the RTL. The detailed router
started with 40 violations and was clean after its third iteration.

Synthesis gives 66 cells (35 flip-flops) and 1997.7 um² of cells. The routed
design holds 121 cells and 2436.7 um² of cells, fill excluded. Of these, 9 are
clock buffers, 5 are dummy clock loads and 42 are input, output and repair
buffers. The die is 116.6 um square, with a core of 6439.3 um².

The bench took 53 s of wall time on two cores, of which the script reports
0.9 minutes for the flow.
