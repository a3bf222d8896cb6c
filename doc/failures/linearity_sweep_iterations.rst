Slow code sweep in the linearity bench
======================================

The first linearity deck swapped both gates of a switch pair at each integer
code of the DC sweep. At ss, 1.08 V, 85 C the sweep took about 24,000 Newton
iterations (20 to 24 a code) and 24 s of CPU, against a budget of 10 s a
sample. With the new switch fully on and the old one fully off in one step,
the common node of a cell starts far from its solution, and Newton presumably
overshoots on the switch's exponential curve. The bench now sweeps in half
codes: the switch that turns on moves first, the one that turns off moves in
the next half step, and only the integer points are kept. A ramp of both gates
together was worse, because both switches are then half on and the common node
rises into the cascode's triode region. The first point also spent about 600
iterations in gmin stepping, which a ``.nodeset`` of the bias and cell nodes
removed. A sample still takes about 13,400 iterations, 15 s of CPU at ss_hot
(100 samples in 26 minutes) and 19 s at tt, so the 10 s budget is not met.
