vlnggen names no library for SystemVerilog sources
==================================================

The first build of the decoder library ran ``ngspice vlnggen`` on
``rtl/kd_decoder_cosim.sv`` and ``rtl/kd_decoder.sv``. It finished without an
error, but left no ``kd_decoder_cosim.so``. The script takes the library name
from the first argument that ends in ``.v``, so with ``.sv`` sources the name
is empty and the library is written as the hidden file ``.so`` next to an
``_obj_dir`` folder. ngspice also exits with status 0 when Verilator fails, so
a broken source would have left the old library in place.

The ``cosim`` target of the ``Makefile`` now builds in a fresh
``build/cosim/vlnggen`` folder, fails when no ``.so`` appears there, and then
moves it to ``build/cosim/kd_decoder_cosim.so``. A deliberately broken source
made ``make cosim`` stop with "vlnggen made no library".
