Switch threshold at ss, 0 C
===========================

The MSB switch (140 um by 0.7 um, body at ``vdda``) has a threshold of
0.497 V at ss, 0 C, taken at 100 nA times W/L with 0.3 V across it and the
source at its operating common-node voltage of 0.66 V. That is 7 mV above the
0.49 V window. At ff, 85 C and 1.08 V it is 0.367 V, inside the window. The
threshold falls only slowly with length (0.485 V at 1 um), and a longer
switch needs about twice the gate area to keep the common node below 0.71 V.

The purpose of the upper bound is met: with 278 uA (low rppd) and its gate at
0 V, the switch holds the common node at 0.661 V at ss, 0 C and 0.644 V at
ss, 85 C, below the 0.71 V and 0.66 V headroom limits.
