Polyphase channel lines load the LO buffers
===========================================

The first drawing of the polyphase ran every met2 channel line across the whole block (112.8 um)
on a 0.6 um pitch, each between two VSS lines. After extraction each output carried 33.0 fF, each
inner node (m1 to m4) about 60 fF and ap and an about 202 fF. Most of it was the lines' coupling to
their VSS neighbours. With that drawing extracted, the LO buffer's gate swing at tt fell from
0.226 V to 0.192 V, the swing at the quad from 0.425 V to 0.385 V, and the chain's gain from
21.20 dB to 20.98 dB.

We removed groups of couplings from a copy of the extracted netlist and ran the LO bench with it
as the schematic. The output couplings alone took 21 mV of gate swing and the inner ones 14 mV.
The input nodes took 4 mV. That run was made before the LO buffer's head switch, on which the
other figures here were taken.

Fix
---

- The channel pitch is now 0.9 um, with the lines still 0.3 um wide.
- Signal lines stop 0.3 um past the outermost branch's stubs. The outputs run on to the edge on
  their own side, so every line of a channel is still as long as the others.

Each output now carries 26.0 fF, each inner node about 52 fF and ap and an about 193 fF. The gate
swing at tt is 0.199 V, the quad swing 0.394 V and the gain 21.04 dB.

A tighter row was also tried and not kept. At an 8.4 um column pitch, with first-stage plates of
6.4 x 12.05 um (0.16 pF each, as before), the block shrank to 85.7 x 104.3 um and each output to
22.8 fF, for a gate swing of 0.202 V. The neighbouring branches then coupled 0.80 to 0.82 fF while
IP and QP, which never sit side by side, stayed at 0.33 fF, and m2 to m3 reached 2.96 fF against
1.66 fF for m1 to m4. The LO phase error at tt rose from 0.075 to 0.167 degrees.

Runs
----

All at tt on the tree of commit 6cce533 with the LO buffer's head switch:

- schematic, ``signoff sim signoff/venmix.toml lo --corner tt`` and ``signoff sim
  signoff/venmix_lopoly.toml chain_cg --corner tt --schematic``;
- first drawing, the same benches with its GDS, through copies of both configurations whose
  layout key points there;
- final drawing, the same benches with the committed drawing (the section "Results" of "LO
  polyphase layout");
- tighter row, its extracted netlist given as venmix_lopoly's schematic in a copy of
  signoff/venmix.toml.
