Layout
======

The switch array is drawn in two slices that abut in one row: the MSB slice
(``kd_msb_slice``, seven cells) and the low slice (``kd_low_slice``, the
fifteen middle and three binary cells). They share the rows, rails and output
rails, so the ``outa``/``outb`` rails, ``vdda``, ``vddd`` and ``vssd`` run
through from one slice into the other. The clock driver (``kd_clkdrv``) sits
above the row and lands its three branches on the slices' clock spines.

MSB slice
---------

The MSB slice (``kd_msb_slice``) is drawn by ``layout/kd_msb_slice.py``, a
klayout.db script that places the kit's PCells (library ``SG13_dev``) one at a
time and draws every wire by hand. Run ``make layout`` to write
``build/layout/kd_msb_slice.gds`` and the picture below. The LVS reference is
``cells/kd_msb_slice.sp`` together with ``cells/kd_lds.sp`` and
``cells/kd_sw_msb.sp``. That schematic carries no estimated wire loads,
because the extraction gives them.

.. image:: plots/kd_msb_slice_layout.png

The picture is drawn from the layout by ``make layout``.

Floorplan
~~~~~~~~~

The seven latch and switch cells stand side by side at a pitch of 68.0 um, and
the slice measures 476.0 by 68.6 um. Every cell is one subcell, placed seven
times without a flip. Its rows, from the bottom edge up, are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Contents
   * - Output rails
     - ``outa`` and ``outb`` on Metal3, 1.2 um wide, across the slice
   * - ``vdda`` rail
     - Metal1 with well ties, and stacked vias up to the reservoir's bottom
       plate
   * - Switch pair
     - ``xma`` and ``xmb`` (280/0.7 um, 28 fingers of 10 um each) in the
       ``vdda`` well, with the common-node bus joining them at the axis, a
       gate strap on top and a well tie 11.7 um tall beside each switch
   * - Latch ``vssd`` rail
     - Metal1 with substrate ties
   * - Latch tie rail
     - a second ``vssd`` rail on Metal1 with substrate ties, 0.85 um below
       the tallest latch NMOS
   * - Latch rows
     - NMOS row, four-track channel and PMOS row, holding the weak latch
       inverter, transmission gate, true inverter and five buffer stages of
       each side
   * - ``vddd`` rail
     - Metal1 with well ties, shared by the latch and master PMOS rows
   * - Master rows
     - master latch, its clock inverter and the slave clock inverters
       (``ckbn``, ``ckbd``), with the NMOS row under its own ``vssd`` rail
   * - Clock spine
     - ``ckb`` and ``ck`` on Metal5 across the slice

The MIM reservoir (``xcn``, 38.3 by 38.3 um for 2.2 pF) is centred on the axis
and reaches from 0.9 um above the bottom edge over the output rails, the
``vdda`` rail, the switch pair, the latch ``vssd`` rail, the latch tie rail
and the NMOS row of every latch column except the final buffer stage. Its
bottom plate (Metal5) is tied to ``vdda`` and ends 0.8 um below the lowest
track of the latch channel, so the latch nodes on the channel tracks have no
plate above them. Its top plate reaches the common node through a TopMetal1
tab on each side, which ends
on a Metal5 island beside the bottom plate and drops to the common-node bus of
that side's switch. The common node leaves each cell on Metal4 at the bottom
edge (``c0`` to ``c6``), and the data inputs leave on Metal3 at the top edge
(``d0`` to ``d6``).

The pitch is set by the switch row. Each switch spans 30.5 um, its well tie
stands 1.0 um beyond it, and the script keeps the nBuLay space of 1.5 um
between that tie and the neighbouring cell's. The latch rows alone would give
a pitch of 63.4 um, and the final buffer stage (``xa5_p``, 122 um in
20 fingers) takes 10.5 um of each half. With 14 fingers of 20 um in the switch,
the latch rows would set the pitch at 63.4 um and the height would not change.

The height is set by the reservoir, because the top of the latch NMOS row is
held 0.85 um above the MIM so that the channel clears the bottom plate. A
change of the reservoir's side moves the height by the same amount, down to
55.3 um at 25.0 um square (about 0.94 pF). Below that, the switch and the
tallest latch NMOS finger set the height.

Rule LU.b of the kit allows at most 20 um from any part of N+ active outside
the NWell to a substrate tie. The reservoir lifts the top of the latch NMOS
row to 40.05 um, 20.8 um above the ties of the latch ``vssd`` rail, so the
latch tie rail runs at 32.2 um with substrate ties at the same six places as
the other rails. The NMOS source lines cross it on their way down to the latch
``vssd`` rail, and a via at each edge of the cell joins it to the Metal2 line
between the other two ``vssd`` rails. On the drawing of commit ``b6a039a``
the farthest part of N+ active lies 11.9 um from a tie in the MSB slice and
9.4 um in the low slice, the smallest reaches at which ``far_parts`` of
``layout/latchup.py`` leaves no part (``doc/failures/latch_substrate_ties.rst``).

The clock spine is fed at the middle of cell 3, so cells 0 and 6, 1 and 5, and
2 and 4 are equally far from the feed. Note that the extraction is
capacitance only, so the spine adds load to ``ck`` and ``ckb`` but no
difference of arrival between the cells.

Mirroring
~~~~~~~~~

One side of the cell (weak latch inverter, transmission gate, true inverter,
the five buffer stages and the switch) is drawn once as the subcell
``kd_msb_half`` and placed twice, once mirrored about the cell's axis. The
true and complement paths are therefore mirror images node for node, and
``qa``/``qb``, ``xa``/``xb``, ``a1``/``b1`` to ``a4``/``b4`` and ``ga``/``gb``
have the same wires. The weak latch inverters sit next to the axis, so the two
cross-coupling wires are 4.5 um long. They cross the axis on Metal4 on the
outer tracks of the latch channel, 1.2 um apart.

The first buffer stage of each side takes its gate from the node that the
weak latch inverter of that side takes as its gate, which is the other
latch node. A Metal2 run of 5.1 um on the lowest channel track joins the two
gate contacts, so ``a1`` follows ``qb`` and ``b1`` follows ``qa``. The stage
hops that follow stay on the same track.

The cross-coupling wires and the slave clock wires beside the axis are where
the two paths differ, by 0.12 fF on the latch nodes. The master latch and the
slave clock inverters are not mirrored. Their outputs ``m`` and ``mb`` settle
long before the write, and ``ckbn`` and ``ckbd`` drop on Metal3 on either side
of the axis to both transmission gates.

Device sizes
~~~~~~~~~~~~

The script reads every device's ``w``, ``l`` and ``ng`` from
``cells/kd_lds.sp`` and ``cells/kd_sw_msb.sp`` by instance name, and the
reservoir's ``w`` and ``l`` from ``xcn``. Row heights follow the tallest finger
in each row, and the pitch follows the widest half, so a resize that keeps
the instances needs no edit of the script.

The extraction makes every finger a device of its own, while LVS merges the
fingers of each instance. The kit's mismatch model gives every device one
random length and width error, so on the drawn slice the errors of the buffer
stages (four fingers each in stages 1 to 4, 20 and 8 in the final stage)
average over their fingers. The schematic has one device for each instance
and overstates the spread of the skew.

The script stops with a message that names the instance when:

- an instance it draws is missing, or an instance it does not draw appears,
- a complement device (``xlb``, ``xpb``, ``xtb``, ``xb1`` to ``xb5``, ``xmb``)
  differs from its true twin, because one half is drawn for both sides,
- a finger is no multiple of 10 nm, which the kit's PCells draw without
  contacts,
- a line carries a parameter other than ``w``, ``l`` and ``ng``, or a size it
  cannot read.

Labels
~~~~~~

Every port of ``kd_msb_slice`` is labelled on its pin layer in the top cell.
The switch gates and the latch nodes that the skew bench starts from are
labelled on Metal3 as plain text, so that benches can probe them on the
extracted netlist as ``v(xslice.ga0)``, also when a planted fault leaves the
layout without its schematic match.

.. list-table::
   :header-rows: 1

   * - Label
     - Layer
     - Place
   * - ``d0`` to ``d6``
     - Metal3 pin
     - top edge of each cell
   * - ``ck``, ``ckb``
     - Metal5 pin
     - spine, middle of cell 3
   * - ``c0`` to ``c6``
     - Metal4 pin
     - bottom edge of each cell
   * - ``outa``, ``outb``
     - Metal3 pin
     - left end of the rails
   * - ``vdda``, ``vddd``, ``vssd``
     - Metal1 pin
     - left end of the rails
   * - ``ga0`` to ``gb6``
     - Metal3 text
     - gate vertical of each buffer's last stage
   * - ``xl0_m`` to ``xl6_qb``
     - Metal3 text
     - ``m``, ``mb``, ``qa`` and ``qb`` of each cell

Checks
~~~~~~

Run the drawn checks with::

    make layout
    signoff run signoff/kd_msb_slice.toml --only drc,lvs,pex

``signoff extract signoff/kd_msb_slice.toml kd_msb_slice`` writes the
extracted netlist to ``build/extracted/kd_msb_slice.spice``.

The kit's deck judges LU.b on whole active areas, and passes an area of which
any part lies within 20 um of a tie. ``make layout`` therefore runs
``layout/latchup.py`` on each drawn block. It grows the substrate ties by
20 um (a 64-sided polygon inside the circle) and stops the build if any part
of N+ active outside the NWell is left over, with the number of parts and
their places.

On commit ``144acfe``, ``signoff run signoff/kd_msb_slice.toml --only drc,lvs
-v`` finds no DRC violation (the kit's KLayout deck), and LVS matches 343
devices and 21 ports. The extracted netlist of the same commit (``signoff
extract``) has 1421 devices, one for each finger, and 1164 capacitors with
2187.8 fF of wiring in all. For cell 3 the nodes of the two paths carry the
wiring below. Each figure is the sum of every capacitor in the extracted
netlist that has a terminal on the net, whether its other terminal is a supply
or a signal, so a coupling capacitor counts on both of its nets.

.. list-table::
   :header-rows: 1

   * - Nodes
     - True side (fF)
     - Complement side (fF)
   * - ``qa``, ``qb``
     - 7.08
     - 6.96
   * - ``xa``, ``xb``
     - 4.57
     - 4.57
   * - ``a1``, ``b1``
     - 3.75
     - 3.75
   * - ``a2``, ``b2``
     - 5.57
     - 5.57
   * - ``a3``, ``b3``
     - 6.36
     - 6.36
   * - ``a4``, ``b4``
     - 12.22
     - 12.22
   * - ``ga``, ``gb``
     - 66.27
     - 66.27

Of the wiring on the latch nodes, 0.94 fF lies between ``qa`` and ``qb``.
The slave clocks carry 4.79 fF (``ckbn``) and 4.94 fF (``ckbd``), 0.90 fF of
it between the two. The common node ``c3`` carries 59.47 fF of wiring besides
the reservoir. The other six cells read the same within 0.01 fF.

Skew
~~~~

The skew row is judged on the extracted slice. The figures below are from
``signoff sim crossings/crossings.toml skew`` on commit ``0f82fb4``, whose
drawing is the same as that of ``144acfe`` and gives the same extracted slice.
``signoff run signoff/kd_msb_slice.toml`` on ``144acfe`` reads the same values
at the four corners. The row is ``skew_ps``, the largest skew in size over the
seven cells and both edges, and the skew of an edge is t(``ga``) minus
t(``gb``) at half the supply. Cells 1, 3 and 5 give the largest values at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row (ps, ≤ 5)
     - Cell 3, ``ga`` rising (ps)
     - Cell 3, ``ga`` falling (ps)
   * - tt
     - 2.01
     - −1.85
     - +2.01
   * - ss_hot
     - 1.48
     - −1.11
     - +1.48
   * - ss_cold
     - 3.41
     - −2.97
     - +3.41
   * - ff_cold
     - 0.08
     - −0.02
     - +0.08

The two data edges give skews of nearly equal size and opposite sign. The
falling switch gate crosses up to 3.4 ps after the rising one, and that
balance is what the width of the final-stage PMOS (``xa5_p``, ``xb5_p``)
trims. The mean of the two edges, which is the difference between the paths,
stays within 0.22 ps of zero. In the same run the seven crossings of the
specification's ranges read 0.39 to 2.85 ps, the largest at ff_hot_low.

Planted layout faults
~~~~~~~~~~~~~~~~~~~~~

``tests/faults/fault_latch_node_wire.patch`` adds a meander of Metal4 to
``b1`` of cell 3, six arms of 28 um, 1.2 um wide, over that side's PMOS row,
176 um in all. It raises the wiring of ``b1`` from 3.75 to 10.16 fF in the
extracted netlist of a patched copy. Because ``b1`` is driven from ``qa``, the
load sits after the cross-coupling and delays ``gb`` alone. The ``faults``
check of ``signoff run signoff/kd_msb_slice.toml`` plants the patch in a copy,
runs ``make layout`` there and expects the skew row to fail, which it can
judge because the slice without the fault meets the row at all four corners.

The figures below are from ``signoff sim signoff/kd_msb_slice.toml skew
--corner tt,ss_cold,ss_hot,ff_cold`` on a copy of commit ``144acfe`` with the
patch applied and ``make layout`` run, on the extracted slice. The columns
without the fault are cell 3 of the run in the previous section.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without fault, rising / falling (ps)
     - With fault, rising / falling (ps)
     - Row with fault (ps, ≤ 5)
   * - tt
     - −1.85 / +2.01
     - −7.11 / −3.00
     - 7.11
   * - ss_hot
     - −1.11 / +1.48
     - −9.64 / −6.92
     - 9.64
   * - ss_cold
     - −2.97 / +3.41
     - −11.54 / −4.90
     - 11.54
   * - ff_cold
     - −0.02 / +0.08
     - −3.50 / −3.25
     - 3.50

The meander moves the skew of cell 3 by 5.0 to 5.3 ps at tt, 8.3 to 8.6 ps at
the slow corners and 3.3 to 3.5 ps at ff_cold, so the row fails at three of
the four corners. It was sized so that the row reads more than 10 ps at some
corner. In the same bench on patched copies, a meander of 117 um, 1.2 um wide
in four arms, added about 6.5 ps (9.60 ps at ss_cold), and one of 65 um,
0.8 um wide, about 3.4 ps (6.34 ps at ss_cold).

The complement taken through one more inverter, as in the older latch, is
planted in both views by ``tests/faults/fault_latch_extra_inverter.patch``
(``cells/kd_lds.sp`` and the layout script), and is judged by the skew row of
``signoff/kedrin.toml``. Its ``gb`` buffer starts from ``qb`` through the
extra inverter ``xqi`` (7.2/3.6 um in four fingers) instead of from ``qa``,
and its complement half is drawn as a second subcell with one more column,
which widens the pitch to 69.8 um. With the patch applied and the slice
redrawn in a copy of commit ``144acfe``, ``signoff run
signoff/kd_msb_slice.toml --only drc,lvs`` finds no DRC violation, and LVS
still matches (357 devices).

Low slice
---------

The low slice (``kd_low_slice``) is drawn by ``layout/kd_low_slice.py``, which
takes its cell from the MSB slice's script with another latch, switch and
reservoir. Its LVS reference is ``cells/kd_low_slice.sp`` with
``cells/kd_lds_light.sp`` and the four switch cells (``kd_sw_mid``,
``kd_sw_lsb``, ``kd_sw_lsb2``, ``kd_sw_lsb1``). ``make layout`` writes
``build/layout/kd_low_slice.gds`` and the pictures below, the whole slice and
its three binary cells.

.. image:: plots/kd_low_slice_layout.png

.. image:: plots/kd_low_slice_binary.png

Floorplan
~~~~~~~~~

The eighteen cells stand at a pitch of 45.0 um, and the slice measures 810.0 by
68.6 um. The binary cells (4, 2 and 1 LSB, cells 22 to 24) come first, next
to the MSB slice and under the clock driver, and the middle cells 7 to 21
follow. Every row sits at the MSB cell's height, so the rails meet the MSB
slice's at the common edge. The pitch is set by the latch rows, because the
latch (``kd_lds_light``) has the MSB cell's four first buffer stages and a
final stage of 7.6/3.5 um, scaled by 1/16 with the middle switch.

A switch cell that is shorter than the MSB's keeps its top at the MSB
switch's top, so the gate strap and the latch above it do not move. Beside
the switch stand, in each half:

- the gate-load dummy of a binary cell (``xda``, ``xdb``), whose strips all
  join the common-node bus,
- the Metal5 island of the reservoir's top plate,
- the feedthrough trim (``xfa``, ``xfb``), whose gate sits on the switch's gate
  strap and whose two strips drop on Metal4 to the opposite output rail.

Every cell has the middle cell's 9.57 um reservoir (137 fF). Its bottom plate
covers the ``vdda`` rail and is tied to it by one stack of vias a side, between
the common node's Metal4 on the axis and the drain taps. One sheet of
TopMetal1 joins the two Metal5 islands to the top plate.

The slice carries two clock spines on Metal5, split between the binary and the
middle cells: ``ckl``/``cklb`` over cells 22 to 24 and ``ckm``/``ckmb`` over
cells 7 to 21. Both end 0.3 um inside the slice's edges, so neither touches
the MSB slice's spine.

Labels follow the MSB slice: ``d7`` to ``d24`` and ``c7`` to ``c24`` as pins,
``ga7`` to ``gb24`` and ``xl7_m`` to ``xl24_qb`` as Metal3 text. A bench that
instantiates ``kd_dac`` reaches the latch nodes as ``xdac.xlow.xl7_m``,
because signoff flattens the node names of a drawn cell only where the deck
instantiates it.

Checks
~~~~~~

``signoff run signoff/kd_low_slice.toml`` on commit ``0d5737e`` finds no DRC
violation, and LVS matches 924 devices and 45 ports. Magic's netlist has 1,840
transistors, one for each finger, and 2,375 capacitors with 2,363 fF of wiring
(2,359 fF in the CI run of commit ``f3c692a``, after the trims were set).
For middle cell 14 the two paths carry the same wiring within 0.01 fF:

.. list-table::
   :header-rows: 1

   * - Nodes
     - True side (fF)
     - Complement side (fF)
   * - ``qa``, ``qb``
     - 6.78
     - 6.78
   * - ``xa``, ``xb``
     - 4.47
     - 4.47
   * - ``a1``, ``b1``
     - 3.64
     - 3.64
   * - ``a2``, ``b2``
     - 5.45
     - 5.45
   * - ``a3``, ``b3``
     - 6.25
     - 6.25
   * - ``a4``, ``b4``
     - 5.95
     - 5.95
   * - ``ga``, ``gb``
     - 8.87
     - 8.87

The clock spines carry 111.0 fF (``ckm``), 92.1 fF (``ckmb``), 22.2 fF
(``ckl``) and 18.5 fF (``cklb``), and each output rail 188.5 fF.

The skew row of the low slice's configuration (``benches/skew_low.sp``, every
cell toggling, at most 5 ps) reads 1.94 ps at tt, 2.28 ps at ss_hot, 2.30 ps
at ss_cold and 1.82 ps at ff_cold on the extracted slice (CI run of commit
``f3c692a``). On commit ``0d5737e``, with the schematic clock driver's older
branch sizes, it read 2.12, 2.46, 2.71 and 1.87 ps. How the slice
came to these figures is in ``doc/failures/low_slice_skew.rst``.

Planted layout fault
~~~~~~~~~~~~~~~~~~~~

``tests/faults/fault_low_slice_wire.patch`` gives ``b1`` of middle cell 14 a
meander of Metal4 over its PMOS row, six arms of 18 um, 1.2 um wide. In the
extracted netlist of a patched copy of commit ``0d5737e``, the wiring of
``b1`` rises from 3.64 to 8.62 fF, and the skew row reads 5.74 ps at tt,
8.39 ps at ss_hot, 8.33 ps at ss_cold and 4.34 ps at ff_cold, so it fails at
three corners. Arms of 12 um, starting at ``b1``'s vertical, read 4.37, 6.15,
6.14 and 3.42 ps. The ``faults`` check of ``signoff run
signoff/kd_low_slice.toml`` plants the patch, runs ``make layout`` in the copy
and expects the skew row to fail. In the CI run of commit ``f3c692a`` it was
caught with 4.23 to 8.22 ps, over the limit at three corners.

Clock driver
------------

The clock driver (``kd_clkdrv``) is drawn by ``layout/kd_clkdrv.py`` with the
helpers of the slice script, and ``make layout`` writes
``build/layout/kd_clkdrv.gds``, the picture below and the extracted netlist,
also with its fingers joined (``build/layout/kd_clkdrv.merged.spice``). The
script reads every size from ``cells/kd_clkdrv.sp``, which carries no
estimated wire loads and is the LVS reference. It stops on the same faults as
the slice script, and also when a ck-side device differs from its ckb twin or
a landing leaves its window.

.. image:: plots/kd_clkdrv_layout.png

Floorplan
~~~~~~~~~

The driver is drawn in the switch row's coordinates, whose origin is the MSB
slice's lower-left corner, so it is placed at the row's origin. The block
stands above the row, from 570.9 to 617.6 um in x and from 70.1 to 93.5 um in
y, over the binary cells, and only the landing wires and pads reach below
y = 69.5 um. Each side is one subcell of inverter columns (NMOS row,
four-track channel, PMOS row), drawn once and placed twice. The ck side is
placed as drawn above the lower ``vssd`` rail, and the ckb side is mirrored
above it about the shared ``vddd`` rail. The receiver (``xr1``, ``xr2`` in
the ck rows, ``xr3`` in the ckb rows) stands at the left end. From left to
right a side holds the slice output and first stages, the NOR, the two delay
inverters, the middle first stage, the LSB first and output stages and the
middle output stage.

The trunk (``ck0``, ``ckb0``) runs on the lowest channel track from the NOR to
the four stages that it drives. The delayed clocks cross the axis to the other
side's NOR on Metal4. Each branch output rises to Metal5, jogs 1.7 um to its
own side and drops on TopMetal1 to a Metal5 pad on its spine, which carries
the port label.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - ``cks``, ``cksb``
     - Metal5 pin
     - x = 396.0, 400.0 on the MSB slice's spines at y = 67.1, 65.3
   * - ``ckl``, ``cklb``
     - Metal5 pin
     - x = 588.9, 585.5 on the binary spines
   * - ``ckm``, ``ckmb``
     - Metal5 pin
     - x = 616.4, 613.0 on the middle spines
   * - ``clk``
     - Metal1 pin
     - left end of the block, y = 76.35
   * - ``vddd``, ``vssd``
     - Metal1 pin
     - left end of the rails

The slice branch runs about 175 um to the left on TopMetal1, at y = 74.6 um
(``cks``) and 71.1 um (``cksb``). The LSB outputs turn 12.8 um to the left
before they drop. The drops of the ckb side pass over the ck side, so the ckb
outputs carry 1.2 to 1.5 fF more wire.

Extracted figures
~~~~~~~~~~~~~~~~~

On commit ``3604f3d``, ``signoff run signoff/kd_clkdrv.toml --only
drc,lvs,pex`` finds no DRC violation, LVS matches 46 devices and 9 ports, and
the extraction holds 156 capacitors with 109.9 fF of wiring. Each net's
figure is the sum of every capacitor with a terminal on that net.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Former estimate (fF)
   * - ``cks``, ``cksb``
     - 28.16, 29.28
     - 20
   * - ``ckm``, ``ckmb``
     - 4.58, 5.79
     - 60
   * - ``ckl``, ``cklb``
     - 4.50, 6.01
     - 15
   * - ``ck0``, ``ckb0``
     - 5.94, 5.72
     - 8

The former estimates of ``ckm`` and ``ckl`` stood for the runs along the
middle and binary cells. Those spines are part of the low slice's extraction
(111.0 and 18.5 to 22.2 fF, above).

The driver's own row, ``branch_skew`` of ``signoff/kd_clkdrv.toml`` (at most
5 ps), is the largest skew in size between ``ckmb`` and ``cklb``, or ``ckm``
and ``ckl``, at half the supply over both clock edges. Its bench
(``benches/clkdrv.sp``) drives the schematic DAC with the extracted driver, a
200 MHz clock through 50 ohm and a held code, so the slices' spines are not
in its load. The figures below are from ``signoff sim signoff/kd_clkdrv.toml
clkdrv`` on commit ``3604f3d``, about 90 s of simulation a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``branch_skew`` (ps, at most 5)
     - ckb rise / fall (ps)
     - ck rise / fall (ps)
     - Slice lag (ps)
     - clk to ``cksb`` (ps)
   * - tt
     - 3.56
     - +1.43 / +3.02
     - +1.80 / +3.56
     - 14.9
     - 487.9
   * - ss_hot
     - 4.56
     - −1.58 / +3.56
     - −0.78 / +4.56
     - 25.7
     - 785.8
   * - ss_cold
     - 3.68
     - −2.67 / +2.68
     - −1.82 / +3.68
     - 26.6
     - 785.7
   * - ff_cold
     - 3.03
     - +2.49 / +2.69
     - +2.72 / +3.03
     - 9.7
     - 330.6

The slice lag is t(``cksb``) minus t(``ckmb``) on the rising edge, and the
delay runs from the falling edge of ``clk`` to the rising ``cksb``. With the
slices' spines in the load, as in the whole DAC, the three branches rise
within 2 ps of each other at tt and ff_cold and within 4.5 ps at ss_hot
(``steps`` bench, same commit).

Netlist of the whole DAC
------------------------

Magic extracts every finger as a device of its own. Each block's own
configuration (``signoff/kd_msb_slice.toml``, ``signoff/kd_low_slice.toml``,
``signoff/kd_clkdrv.toml``) simulates that netlist, so each finger draws its
own mismatch in a skew record. The whole DAC's configuration takes the same
netlists with the fingers of each device joined again, because the split
fingers doubled the sine's CPU time (``doc/failures/sine_cpu_time.rst``).
This is signoff's own ``extracted`` key, which must match the schematic and
hold at least half of Magic's capacitance. ``make layout`` writes the joined
netlists to ``build/layout/*.merged.spice`` with ``layout/merge_fingers.py``,
which joins devices that share model, length, gate, bulk and both channel
nets, adds their widths and junction areas, and keeps every capacitor and net.

.. list-table::
   :header-rows: 1

   * - Block
     - Magic's transistors
     - Joined transistors
     - Capacitors
   * - ``kd_msb_slice``
     - 1,414
     - 336
     - 1,164
   * - ``kd_low_slice``
     - 1,840
     - 906
     - 2,375
   * - ``kd_clkdrv``
     - 82
     - 46
     - 156

The joined fingers also decide the segment timing. The kit's model gives a
multi-finger device less gate-to-drain charge per finger than lone fingers, so
every block of the whole DAC uses the same joined netlist, and the trims are
set there (``doc/failures/segment_timing.rst``).
