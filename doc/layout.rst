MSB slice layout
================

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
---------

The seven latch and switch cells stand side by side at a pitch of 45.0 um, and
the slice measures 315.0 by 60.4 um. Every cell is one subcell, placed seven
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
     - ``xma`` and ``xmb`` (280/0.7 um, 14 fingers of 20 um each) in the
       ``vdda`` well, with the common-node bus joining them at the axis, a
       gate strap on top and a well tie 21.7 um tall beside each switch
   * - Latch ``vssd`` rail
     - Metal1 with substrate ties
   * - Latch rows
     - NMOS row, four-track channel and PMOS row, holding the weak latch
       inverter, transmission gate, true inverter and five buffer stages of
       each side
   * - ``vddd`` rail
     - Metal1 with well ties, shared by the latch and master PMOS rows
   * - Master rows
     - master latch, its clock inverter and the slave clock inverters
       (``ckbn``, ``ckbd``), with the NMOS row under a second ``vssd`` rail
   * - Clock spine
     - ``ckb`` and ``ck`` on Metal5 across the slice

The MIM reservoir (``xcn``, 34.6 by 34.6 um for 1.8 pF) is centred on the axis
and reaches from 0.9 um above the bottom edge over the output rails, the
``vdda`` rail, the switch pair and most of the latch NMOS row. Its bottom
plate (Metal5) is tied to ``vdda`` and ends 1.2 um below the latch channel, so
the latch nodes on the channel tracks have no plate above them. Its top plate
reaches the common node through a TopMetal1 tab on each side, which ends on a
Metal5 island beside the bottom plate and drops to the common-node bus of
that side's switch. The common node leaves each cell on Metal4 at the bottom
edge (``c0`` to ``c6``), and the data inputs leave on Metal3 at the top edge
(``d0`` to ``d6``).

The pitch is set by the latch rows, in which the final buffer stage alone
takes 5.9 um. The height is set by the switch fingers. A reservoir up to
35.0 um square (about 1.84 pF) keeps the present height, and a larger one
raises the latch rows by its excess, so 2.2 pF (38.3 um) gives a slice 63.7 um
tall. A reservoir up to 38.8 um square keeps the pitch. The switch keeps
14 fingers. With 10 fingers the slice grows to 68.4 um, with 16 it shrinks by
only 0.4 um before the reservoir sets the height, and with 20 the pitch grows
to 49.8 um.

The clock spine is fed at the middle of cell 3, so cells 0 and 6, 1 and 5, and
2 and 4 are equally far from the feed. Note that the extraction is
capacitance only, so the spine adds load to ``ck`` and ``ckb`` but no
difference of arrival between the cells.

Mirroring
---------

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
the two paths differ, by 0.09 fF on the latch nodes. The master latch and the
slave clock inverters are not mirrored. Their outputs ``m`` and ``mb`` settle
long before the write, and ``ckbn`` and ``ckbd`` drop on Metal3 on either side
of the axis to both transmission gates.

Device sizes
------------

The script reads every device's ``w``, ``l`` and ``ng`` from
``cells/kd_lds.sp`` and ``cells/kd_sw_msb.sp`` by instance name, and the
reservoir's ``w`` and ``l`` from ``xcn``. Row heights follow the tallest finger
in each row, and the pitch follows the widest half, so a resize that keeps
the instances needs no edit of the script. The script stops with a message
that names the instance when:

- an instance it draws is missing, or an instance it does not draw appears,
- a complement device (``xlb``, ``xpb``, ``xtb``, ``xb1`` to ``xb5``, ``xmb``)
  differs from its true twin, because one half is drawn for both sides,
- a finger is no multiple of 10 nm, which the kit's PCells draw without
  contacts,
- a line carries a parameter other than ``w``, ``l`` and ``ng``, or a size it
  cannot read.

Labels
------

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
------

Run the drawn checks with::

    make layout
    signoff run signoff/kd_msb_slice.toml --only drc,lvs,pex

In ``signoff run signoff/kd_msb_slice.toml -j 2`` on commit ``dbb1521``, DRC
(the kit's KLayout deck) finds no violation, LVS matches 343 devices and
21 ports, and the extraction gives 1716 fF of wiring capacitance in 1136
capacitors. For cell 3 the nodes of the two paths carry the wiring below,
summed over every coupling in the extracted netlist of that run
(``build/signoff/kd_msb_slice/netlists/kd_msb_slice.spice``).

.. list-table::
   :header-rows: 1

   * - Nodes
     - True side (fF)
     - Complement side (fF)
   * - ``qa``, ``qb``
     - 5.37
     - 5.28
   * - ``xa``, ``xb``
     - 2.85
     - 2.85
   * - ``a1``, ``b1``
     - 1.72
     - 1.72
   * - ``a2``, ``b2``
     - 2.64
     - 2.64
   * - ``a3``, ``b3``
     - 4.47
     - 4.47
   * - ``a4``, ``b4``
     - 9.06
     - 9.06
   * - ``ga``, ``gb``
     - 50.50
     - 50.50

Of the wiring on the latch nodes, 0.92 fF lies between ``qa`` and ``qb``.
The slave clocks carry 4.23 fF (``ckbn``) and 4.17 fF (``ckbd``), 0.80 fF of
it between the two. The common node ``c3`` carries 58.63 fF of wiring besides
the reservoir.

Skew
----

The skew bench was run on the schematic and on the extracted slice of commit
``dbb1521``. The schematic column is from ``signoff sim
signoff/kd_msb_slice.toml skew --corner tt,ss_hot,ss_cold,ff_cold -j 2
--schematic``, and the extracted column from ``signoff run
signoff/kd_msb_slice.toml -j 2``. The figures are ``skew_signed_ps``, t(ga)
minus t(gb) at the worst edge of the seven cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (ps)
     - Extracted (ps)
   * - tt
     - +3.98
     - +5.34
   * - ss_hot
     - +10.40
     - +12.05
   * - ss_cold
     - +10.41
     - +12.15
   * - ff_cold
     - +1.08
     - +2.13

At every corner the two data edges give skews of nearly equal size and
opposite sign (cell 0 at tt gives +5.34 ps with ``ga`` rising and −5.31 ps
with ``ga`` falling). The rising switch gate crosses later than the falling
one, so the figure measures the balance of the gate edges, which the width of
the final-stage PMOS (``xa5_p``, ``xb5_p``) trims. The mean of the two edges,
which is the difference between the paths, stays within 0.16 ps of zero. The
extracted slice adds 1.1 to 1.7 ps to the schematic's figure, and misses the
specification's 5 ps at tt, ss_hot and ss_cold until that trim is made.

Planted layout faults
---------------------

``tests/faults/fault_latch_node_wire.patch`` adds a meander of Metal4 to
``b1`` of cell 3, four arms of 15 um, 0.8 um wide, over that side's own PMOS
row, 65 um in all. It raises the wiring of ``b1`` from 1.72 to 4.39 fF. Because
``b1`` is driven from ``qa``, the load sits after the cross-coupling and
delays ``gb`` alone. The size was set from the fault's rerun in
``signoff run signoff/kd_msb_slice.toml -j 2`` on commit ``dbb1521``, which
plants the patch in a copy, runs ``make layout`` there and simulates the skew
row on the extracted slice. Against the slice without the fault, it moved the
skew of cell 3 by 8.7 to 8.9 ps at tt, 14.1 to 14.7 ps at ss_hot, 14.2 to
14.5 ps at ss_cold and 5.7 to 5.9 ps at ff_cold, and the row read −13.95,
−25.91, −26.10 and −7.91 ps. A loop of 41 um, 0.22 um wide (1.88 fF more on
``b1``), moved it by 9.8 to 10.3 ps at the slow corners, too close to the
10 ps that the fault must add at some corner. That figure is from ``signoff
sim signoff/kd_msb_slice.toml skew --corner tt,ss_hot,ss_cold,ff_cold -j 2``
on a copy of the same tree with the loop drawn.

Note that the same run cannot count the fault as caught. Its ``faults`` check
fails with "spec:skew fails without the fault too", because the slice without
the fault misses the skew row at three corners. The check can judge the fault
once the final-stage trim brings the row within 5 ps.

The complement taken through one more inverter, as in the older latch, is
planted in both views by ``tests/faults/fault_latch_extra_inverter.patch``
(``cells/kd_lds.sp`` and the layout script). Its ``gb`` buffer starts from
``qb`` through the extra inverter ``xqi`` instead of from ``qa``, and its
complement half is drawn as a second subcell with one more column, which
widens the pitch to 48.4 um. With it applied and ``make layout`` run in a
copy of commit ``dbb1521``, DRC finds no violation, LVS still matches
(357 devices), and ``signoff sim signoff/kd_msb_slice.toml skew --corner
tt,ss_hot,ss_cold,ff_cold -j 2`` gave −25.44, −44.23, −43.97 and −17.48 ps on
the extracted slice.
