Hand runs disagree with signoff
===============================

A deck run by hand with plain ngspice gave a 10 percent higher common-gate current and 0.4 dB more core gain
than the same deck through signoff. signoff starts ngspice with ngbehavior=hsa. A single multi-finger device
gives the same current in both modes, so the difference comes from the circuit and was not traced further.
We run benches through `signoff sim` while designing, and a deck run by hand needs a .spiceinit with
ngbehavior=hsa to agree with it. The first-cut figures in the notes on core gain and on the bleed ratio were
taken in plain mode, and every figure in the README and the corner notes comes from signoff.
