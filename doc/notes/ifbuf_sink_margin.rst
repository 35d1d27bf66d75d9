IF follower sink near triode
============================

At ss, 1.62 V and 85 C with low resistors and the constant-gm bias estimate, the follower output sat at 0.31 V
while the 4 um sink units needed 0.27 V, a margin of 0.04 V. The sink units were widened to 6 um at the same
length, which lowers Vdsat to 0.22 V there and gives a margin of 0.09 V. The extra drain capacitance is
harmless at 20 MHz.

In the whole chain, with the real bias block, the same corner gave 1.47 mA a side and a margin of
0.061 V (chain_cg through the crossing configuration, ss_hot_low). The sink units were widened again to
10 um, with the mirror unit kept equal, and the margin became 0.104 V. The gain at tt moved by 0.006 dB.
