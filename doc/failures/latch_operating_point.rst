Latch bench operating point
===========================

The latch bench reached its operating point only through gmin and source
stepping, with the ideal MSB source (ss_cold, samples 1 and 2) and with the
real array and bias (every corner, samples 1 to 3), on the schematic. From
the default start Newton did not converge within its 100 iterations, because
of the clock driver's non-overlap gates and the reference loop. At ff_cold,
sample 1, an operating-point run of the bench deck with a ``.nodeset`` on the
master and latch nodes alone ended its source stepping with the master at
0.69 V (``m``) and 0.63 V (``mb``) and the latch nodes at 0.25 V (``qa``) and
1.32 V (``qb``). Stepping ignores the guess, and a fallback to a transient
operating point can leave such a state too, so the first write would start
from a metastable latch.

The deck now sets the state that the data leave at the operating point, where
the clock is low and ``d`` is 0: ``.ic`` holds ``m`` and ``qb`` at 0 and
``mb`` and ``qa`` at VDD. A ``.nodeset`` guesses every clock driver node at
rest and the bias nodes (VRG, VBP, VBC, the replica, the common node, the
outputs and the amplifier's inner nodes). Newton then converges directly in
25 to 30 iterations at all four corners.

The post script fails a run whose log shows gmin stepping, source stepping or
a transient operating point, or an ``.ic`` or ``.nodeset`` on a node that does
not exist. A node renamed in ``kd_lds``, ``kd_clkdrv`` or the bias blocks
therefore shows up as a failed run rather than a guess that is silently lost.
With these changes every run converged directly: three samples at each of
tt, ss_hot, ss_cold and ff_cold, and ten samples at each of ss_hot and
ss_cold.
