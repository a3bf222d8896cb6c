Latch NMOS beyond the reach of the substrate ties
=================================================

Rule LU.b of the kit allows at most 20 um from any part of N+ active outside
the NWell to a substrate tie. In both slices the reservoir holds the top of
the latch NMOS row at 40.05 um, and with ties only on the latch ``vssd`` rail
(top edge at 19.29 um) the top of every latch NMOS lay more than 20 um from
the nearest tie: 112 parts in ``kd_msb_slice`` and 288 in ``kd_low_slice``,
centred at y = 39.67 um, the farthest 22.8 um and 21.6 um away (the smallest
reaches at which ``far_parts`` of ``layout/latchup.py`` leaves no part, on the
drawings of commit ``fa6d718``). The kit's KLayout deck passed them,
because it keeps an active area that touches the ties' grown range anywhere,
so the sign-off DRC was clean.

The cell now draws the latch tie rail, a ``vssd`` rail with substrate ties at
32.2 um, 0.85 um below the tallest latch NMOS (``doc/layout.rst``, section
Floorplan). ``layout/latchup.py``, which ``make layout`` runs on each drawn
block, measures every part of N+ active and stops the build on one beyond
20 um. On the drawings without the rail it lists the same 112 and 288 parts.
