Icarus warns on constant selects in always_comb
===============================================

The first decoder had its thermometer logic in an ``always_comb`` block with
``for`` loops over ``code_q[9:7]`` and ``code_q[6:3]``. Icarus Verilog
(``iverilog -g2012``) compiled it but printed "sorry: constant selects in
always_* processes are not fully supported" for each select, which would bury
real messages in the decoder bench's log. The decoding was rewritten as
``generate`` loops of continuous assignments, which both Icarus and Verilator
accept without a warning.
