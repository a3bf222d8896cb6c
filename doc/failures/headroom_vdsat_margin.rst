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
sources. The alternative, sine figures at both slow corners with the slice
extracted and 3 dB to spare on every row, is not shown yet, because no sine
run of the current circuits has finished. This stays open.
