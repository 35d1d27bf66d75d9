LO coupling at the quad sources
===============================

In the first drawing of the core the LON bus ran beside the XP bus, with nothing between them,
while LOP sat beside the IF bus. Extracted, LON coupled 4.10 fF to XP and 1.84 fF to XN, and
LOP 0.81 fF and 0.93 fF. The LO then mixed with itself at XP alone, and the chain showed a
systematic IF offset of -1.6 mV with no mismatch. The same drawing had xswa at both ends of the
shared quad diffusion, which gives that switch its own length-of-diffusion stress.

The redrawn core for the quadrature path fixes both:

- A VSS shield on met2 lies between LON and the XP and XN buses, and another between LOP and the
  IF buses.
- LOP lands on as many XP as XN strips, and LON on as many IFP as IFN strips.
- The quad is four six-finger islands in which every switch holds the same positions relative to
  the diffusion ends.

Extracted again (``signoff run signoff/venmix_core.toml --only drc,lvs,pex --out
build/signoff/layout-core -j 1`` on the tree of commit 26f79c3), LON couples 1.37 fF to XP and 1.44 fF to XN, and LOP 0.62 fF
and 0.70 fF, so the LON less LOP difference is 0.747 fF at both sources. The chain with the
extracted core at tt (``signoff sim signoff/venmix.toml chain_cg --corner tt --out
build/signoff/layout-chain -j 1``, same tree) gives an IF offset of 0.005 mV on the I path and 0.003 mV on
the Q path.
