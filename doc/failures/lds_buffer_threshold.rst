Latch driver skew from the first buffer stage
=============================================

The first sizing of ``kd_lds`` (pass gates 1.5 um by 0.4 um, both weak-latch
inverters 0.3 um by 0.5 um, a first buffer stage of 1.2 um NMOS and 0.6 um
PMOS at minimum length) gave 52 ps of true-to-complement skew at tt in a
testbench of one cell driving ``kd_sw_msb`` from ideal clock edges. The
rising latch node reached 0.47 V through the pass gate within 40 ps and then
crept towards 0.8 V, while the first stage switched near 0.55 V. Every later
stage then added its own rise and fall difference, and the P/N ratio of each
stage moved the result by 10 to 40 ps, with a different sign at ss and ff.

Three changes fixed it. The latch PMOS was made 0.7 um at minimum length, so
it completes the rising node as soon as the falling node drops. The first
stage NMOS got a 0.3 um channel, so its threshold stays near 0.43 VDD at every
corner, where the two latch nodes cross. All later stages use the same P/N
ratio of 2, so their rise and fall differences cancel in pairs. The skew bench
then gives 1.9 ps at tt on the schematic.

Note that the skew also follows the ckb edge rate, because the rising node
rides up with ckb through the pass gate. Any change of the clock driver's
slice branch must be followed by a skew run at every corner.
