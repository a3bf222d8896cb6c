Simulator note inside a printed margin
======================================

At ff_cold, sample 1, on the schematic, the superposition linearity bench
failed with ``margin_5_source_xs5_4 missing from the full-scale operating
point``. ngspice wrote its printed values to a file through a full buffer,
while the note ``Starting dynamic gmin stepping`` of the DC sweep that
follows went to the unbuffered stderr. The note landed in the middle of the
line ``margin_5_source_xs5_4 = 6.1019...``, which then no longer read as a
number. The bench now runs ngspice under ``stdbuf -oL``, so every printed
line is written whole, and the run at all four corners with three samples
each passed.
