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

The seven latch and switch cells stand side by side at a pitch of 36.4 um, and
the slice measures 254.8 by 50.8 um. Every cell is one subcell, placed seven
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
     - ``xma`` and ``xmb`` (140/0.7 um, 14 fingers each) in the ``vdda`` well,
       with the common-node bus joining them at the axis and a gate strap on
       top
   * - Latch ``vssd`` rail
     - Metal1 with substrate ties
   * - Latch rows
     - NMOS row, four-track channel and PMOS row, holding the weak latch
       inverter, transmission gate, true inverter and four buffer stages of
       each side
   * - ``vddd`` rail
     - Metal1 with well ties, shared by the latch and master PMOS rows
   * - Master rows
     - master latch, its clock inverter and the slave clock inverters
       (``ckbn``, ``ckbd``), with the NMOS row under a second ``vssd`` rail
   * - Clock spine
     - ``ckb`` and ``ck`` on Metal5 across the slice

The 20 by 20 um MIM reservoir sits over the switch pair, centred on the axis.
Its bottom plate (Metal5) is tied to ``vdda``, and its top plate reaches the
common node through a TopMetal1 tab and a Metal5 island below the plate. The
common node leaves each cell on Metal4 at the bottom edge (``c0`` to ``c6``),
and the data inputs leave on Metal3 at the top edge (``d0`` to ``d6``).

The clock spine is fed at the middle of cell 3, so cells 0 and 6, 1 and 5, and
2 and 4 are equally far from the feed. Note that the extraction is
capacitance only, so the spine adds load to ``ck`` and ``ckb`` but no
difference of arrival between the cells.

Mirroring
---------

One side of the cell (weak latch inverter, transmission gate, true inverter,
the four buffer stages and the switch) is drawn once as the subcell
``kd_msb_half`` and placed twice, once mirrored about the cell's axis. The
true and complement paths are therefore mirror images node for node, and
``qa``/``qb``, ``xa``/``xb``, ``a1``/``b1`` to ``a3``/``b3`` and ``ga``/``gb``
have the same wires. The weak latch inverters sit next to the axis, so the two
cross-coupling wires are 4.5 um long. They cross the axis on Metal4 on the
outer tracks of the latch channel, 1.2 um apart. These wires and the slave
clock wires beside the axis are where the two paths differ, by 0.12 fF on the
latch nodes. The master latch and the slave clock inverters are not
mirrored. Their outputs ``m`` and ``mb`` settle long before the write, and
``ckbn`` and ``ckbd`` drop on Metal3 on either side of the axis to both
transmission gates.

The device sizes are kept in one table (``LATCH``) at the top of the script,
in the names of ``cells/kd_lds.sp``. The row heights follow the tallest finger
in each row, so a resize needs only that table.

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

On the layout above, DRC (the kit's KLayout deck) finds no violation, LVS
matches 315 devices and 21 ports, and the extraction gives 1117.5 fF of wiring
capacitance in all. For cell 3 the nodes of the two paths carry the wiring
below, summed over every coupling in ``build/extracted/kd_msb_slice.spice``.

.. list-table::
   :header-rows: 1

   * - Nodes
     - True side (fF)
     - Complement side (fF)
   * - ``qa``, ``qb``
     - 4.89
     - 4.77
   * - ``xa``, ``xb``
     - 2.86
     - 2.86
   * - ``a1``, ``b1``
     - 1.76
     - 1.76
   * - ``a2``, ``b2``
     - 3.16
     - 3.16
   * - ``a3``, ``b3``
     - 6.51
     - 6.51
   * - ``ga``, ``gb``
     - 31.28
     - 31.28

The slave clocks carry 4.30 fF (``ckbn``) and 4.08 fF (``ckbd``), 0.82 fF of
it between the two.

Skew
----

The skew bench was run on the schematic and on the extracted slice, with
``kd_lds`` in its transmission-gate form. The schematic column is from
``signoff sim signoff/kd_msb_slice.toml skew --corner tt,ss_hot,ss_cold,ff_cold
-j 2 --schematic``, and the extracted column from the same command without
``--schematic``. The figures are ``skew_signed_ps``, t(ga) minus t(gb) at the
worst edge of the seven cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (ps)
     - Extracted (ps)
   * - tt
     - −1.23
     - +2.00
   * - ss_hot
     - −2.95
     - +0.71
   * - ss_cold
     - −1.21
     - +1.60
   * - ff_cold
     - −2.01
     - +2.59

The extracted slice holds the specification's 5 ps at every corner, and its
worst figure is at most 0.8 ps above the schematic's. Of the wiring, the load
on the slave clocks ``ckbn`` and ``ckbd`` moves the skew most, because it
shifts the NMOS halves of the transmission gates against the PMOS halves (see
``failures/slice_skew_ff_cold.rst``).

Planted layout fault
--------------------

``tests/faults/fault_latch_node_wire.patch`` adds a loop of Metal4 to ``b1`` of
cell 3, 2 by 20 um over the PMOS row, 41 um in all, which raises its wiring
from 1.76 to 3.61 fF. The size was set from the run of that fault in
``signoff run signoff/kd_msb_slice.toml --only faults -j 2``, which plants the
patch in a copy, runs ``make layout`` there and simulates the skew row on the
extracted slice. It gave 7.70 ps at tt, 10.29 ps at ss_hot, 10.83 ps at
ss_cold and 6.23 ps at ff_cold, every figure from cell 3. An earlier run with
the first transmission-gate sizing of ``kd_lds`` gave 12.45, 15.43, 15.64 and
10.70 ps for the same loop.

The complement taken through one more inverter, as in the older latch, is
planted in both views by ``tests/faults/fault_latch_extra_inverter.patch``
(``cells/kd_lds.sp`` and the layout script). With it applied and ``make
layout`` run in a copy, LVS still matches (329 devices), DRC finds no
violation, and ``signoff sim signoff/kd_msb_slice.toml skew --corner
tt,ff_cold -j 2`` gave 27.0 ps at tt and 16.9 ps at ff_cold on the extracted
slice.
