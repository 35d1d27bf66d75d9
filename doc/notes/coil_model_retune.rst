Retune for the shared coil model
================================

With the shared coil model in place of the fixed-loss stand-in, the output tank peaked at
2.36 GHz, because the coil's plate capacitance adds to OUT. The LNA also ran at 3.61 mA,
because the 1.5 nH coil has 2.11 ohm of DC resistance against the stand-in's 2.89 ohm, so the
replica's source resistor no longer copied the drop across Ls.

We cut the tank capacitor from 1.05 to 0.89 pF and the replica resistor from 202 to 148 ohm
(70 times 2.11 ohm). The gain now peaks at 2.45 GHz and the LNA draws 3.50 mA at tt. The
frequency-dependent coil loss also raised mu at 10 GHz from 1.013 to 1.053.
