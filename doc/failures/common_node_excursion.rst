Common-node excursion of the MSB switch
=======================================

In the first skew run (tt, schematic) the common node of every MSB cell rose
by 237 mV while the switch gates crossed. The identical buffers cross the
gates at mid-supply, where both PMOS switches are off (the switch conducts
only below about 0.17 V of gate voltage), and for about 60 ps the 250 uA cell
current charges the small cascode-drain capacitance alone.

A 0.6 pF MIM capacitor from the common node to ``vdda`` was added inside
``kd_sw_msb``. The skew bench then gives 84 mV at tt, 79 mV at ss_cold,
79 mV at ss_hot and 96 mV at ff_cold, still above the 50 mV target at
ss, 0 C. Reaching 50 mV needs about 1.0 to 1.2 pF, or faster gate edges from
a larger final buffer stage. The middle and LSB switches carry no such
capacitor yet.
