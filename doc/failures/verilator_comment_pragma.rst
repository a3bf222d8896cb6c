Comment read as a Verilator pragma
==================================

The first lint of ``rtl/kd_decoder_cosim.sv`` with ``verilator --lint-only
-Wall`` stopped with ``BADVLTPRAGMA`` on a plain comment. Verilator treats a
comment whose first word is "verilator" (here "Verilator's vlnggen reorders
ports") as a metacomment. The comment was reworded so that it starts with
another word. Note that vlnggen runs Verilator, so such a comment also breaks
``make cosim``.
