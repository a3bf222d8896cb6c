Off-by-one thermometer decode in the linearity bench
====================================================

The first run of the linearity bench (ss, 1.08 V, 85 C, schematic) read 300 uA
at code 0 instead of zero. The bench-side decode turned MSB cell k on when the
MSB count was at least k, and middle cell k likewise, so cell 0 of each
segment was on at every code. The comparisons now use the count less one half
above the cell index, and code 0 reads about 1 nA.
