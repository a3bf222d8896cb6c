Memory of the admittance block
==============================

Once the model's admittance block read the drawn slices instead of the
schematic switches, three of the four corners of ``signoff sim
signoff/kedrin.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 4`` stopped
with "ngspice exited with -9". The kernel's log showed the out-of-memory
killer: one ngspice held 12.4 GB. The block runs an operating point and three
AC analyses at each of 54 codes and voltages, and ngspice keeps every plot
with a vector for each of the slices' thousands of nodes.

The block now destroys every plot once its rows are written, and each
corner's ngspice stays near 0.29 GB. A CI run holds the model bench beside
four sine corners on a machine of 24 GB, so the unbounded run would have
failed there too.
