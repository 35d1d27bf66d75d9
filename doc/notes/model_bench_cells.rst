Model bench netlist with cells defined twice
============================================

The first run of the model bench stopped in its first ngspice run with "Mismatch: 10 formal but 1
actual params" on the coil instances, after warnings that venmix_coil and venmix_xfmr were redefined.

Cause
-----

The bench listed every leaf cell in `cell`, the coil and transformer cells among them. signoff also
brings in the cells that a listed cell instantiates, so $SIGNOFF_NETLIST held venmix_coil and
venmix_xfmr twice. ngspice ignores the second definition of a subcircuit but then mismatches its
parameters, and the coil's parameters are computed from its ind argument.

Fix
---

The model bench lists only venmix_lna, venmix_balun, venmix_mixer_core, venmix_mixer_load,
venmix_lopoly, venmix_lobuf, venmix_ifbuf, venmix_bias and venmix_cgbias. The coil and transformer cells come in once, with the
LNA and the balun. The records configuration lists the same cells.
