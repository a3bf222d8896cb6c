Reference loop with no phase margin
===================================

The first reference amplifier had a 25 uA tail, an input pair of W/L = 40 and
a 1.3 pF Miller capacitor. A loop-gain run by Tian's method (loop broken at
``rep``, schematic, full-scale code) showed 64 dB at DC, a unity-gain
frequency near 100 MHz and a phase margin of about 0 degrees at tt, and the
same at ss, 0 C and 85 C and at ff, 0 C. The input pair's gm over the Miller
capacitor, times the replica's own gain of about 3, put the crossover above
the second-stage pole at ``vrg``. The tail was cut to 10 uA, the pair made W/L
= 2, and the Miller capacitor raised to 2.4 pF with a 4 k nulling resistor.
With R_f at 10 k the same runs then give 77 degrees at 6.6 MHz (tt), 77
degrees at 3.7 MHz (ss, 85 C), 78 degrees (ss, 0 C) and 76 degrees at 10 MHz
(ff, 0 C), with at least 10 dB of gain margin. Note that a larger second-stage
device (32 um by 4 um, for lower offset) brought ff, 0 C down to 62 degrees
through the extra capacitance on the first-stage output, so the output device
stays at 16 um by 2 um.
