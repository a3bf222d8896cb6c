Model HD3 across the band
=========================

The model read the differential HD3 of a full-scale tone too weak, and the
more so the higher the tone. On transistors at tt (whole DAC, switch array
and clock driver extracted, fingers joined) the HD3 of the 128-sample record
is −73.93, −70.88, −65.36 and −59.60 dBc at 4.69, 10.94, 20.31 and
48.44 MHz (``make sine-sweep``). The model bench of commit ``6065ff3``, run
in a scratch copy at tt, gave −78.05, −73.77, −70.10 and −72.67 dBc on the
same records with its noise estimate left out, 3 to 13 dB weak.

Cause
-----

The ``steps`` deck was run at held codes 2, 450 and 882 in scratch copies.
The 50 % times of each segment's steps move by 6 ps at most between the
three codes, but the centroid of the differential step moves by +25.5 ps
(turn to IOUTA) and −26.4 ps (turn to IOUTB) for the MSB cell from code 2
to 882, and by 22 to 43 ps for the other segments. The model moved it by 0
to 3.4 ps.

A cell's common node settles at a level that follows the output it is
steered to, by about 9 mV/V (9.28 mV/V for the MSB cell, read from
``steps_nodes.dat``). Every turn from output F to output T moves the charge
C_n kappa (v_T − v_F) on the node, and the output that the cell joins
supplies it. For the MSB cell C_n is about 4 pF, the 2.2 pF reservoir and the
on switch's gate-source capacitance, so C_n kappa is about 37 fF. The model's
output admittance holds each side's charge as a function of that side's own
code and voltage, so it returns that share to the output that the cell
leaves, and in A − B it cancels. The missing term is a current
−c_x (v_A − v_B) |dx/dt| in the differential output, whose HD3 grows 6 dB an
octave. The coupling from one output to the other through the cells, read
with an AC run at every code, is at most 4.3 fF and gives about −100 dBc of
HD3.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Model at tt, HD3 differential (dBc)
     - 4.69 MHz
     - 10.94 MHz
     - 20.31 MHz
     - 48.44 MHz
   * - Transistors
     - −73.93
     - −70.88
     - −65.36
     - −59.60
   * - 1. Commit ``6065ff3``, admittance on the schematic switches, to 32.8 MHz
     - −78.05
     - −73.77
     - −70.10
     - −72.67
   * - 2. Admittance on the drawn slices, to 262.5 MHz
     - −80.52
     - −77.50
     - −74.55
     - −77.03
   * - 3. With the charge transfer g (v_F − v_mid), g fitted from three held codes
     - −73.09
     - −70.39
     - −64.95
     - −58.78

The first two rows come from scratch runs of the model on the parameters of
those model benches, the third from ``make sine-sweep`` on commit
``b7360c1``. The second attempt put the admittance on the same
netlist as the transistors, which moved the single-ended HD2 (see
``doc/model.rst``) but not the HD3.

Fix
---

The model bench runs the ``steps`` deck at held codes 2 and 882 besides 450,
and fits each segment's g = C_n kappa / I from the differential centroid of
the transistors' steps less that of the model playing the same cell states,
against v_T − v_F. The model moves both steps of every turn earlier by
g (v_F − v_mid), where v_F is the settled voltage of the output that the cell
leaves and v_mid is half the swing. With it the model's HD3 follows the
transistors at every tone of the sweep (``doc/model.rst``, section
"Distortion of real parts").
