Whole-chain noise figure estimate
=================================

ngspice has no periodic noise analysis, so the whole chain's noise figure is an estimate from
.noise with the switching quad held at its LO balance point (LO sources at 0 V). The chain_noise
bench runs three analyses and a transient, and measure/chain_noise.py combines them:

- Front end. A .noise from the RF source to the quad's sources (xdut.xcore.xp - xdut.xcore.xn)
  from 2.4 to 2.5 GHz. Every generator counts except the four switches, which are found by
  their gate net (LOP or LON) in the simulated core netlist, so the same rule serves the
  extracted core and the schematic.
- Back end. A .noise at the IF output at 20 MHz, keeping the mixer load and IF buffer
  generators. The 1 kohm IF load belongs to the next stage and is left out.
- Gains. An AC run gives the gain from V_avail to the quad's sources, and a copy of the
  chain_cg transient gives the chain's conversion gain. The back end is referred to the quad's
  input by their ratio, which is taken as flat across the band.
- The estimate is 10 log10 of the total over the source's own part, with the source resistor
  referred to 290 K as in the nf row.

We first took the front end across RFP and RFN, relying on the balun output being near 1/gm of
the common-gate pair. At tt the generators there put the common-gate pair at 0.19 of noise
factor and the bleed at 0.001, while at the quad's sources they read 0.32 and 0.27. The bleed
injects its noise at the drains, where the RF input cannot see it, and the balun's output
impedance is not exactly 1/gm. The quad's sources carry exactly the RF current that the quad
commutates, so that node is used. The pair and bleed together then give 0.59 of noise factor,
within the 0.45 to 0.65 that the noise budget expects of the mixer input.

Figures at tt, 2.4 to 2.5 GHz, from ``make plots`` (``signoff sim signoff/venmix.toml chain_noise``)
on 2026-12-25 on the tree of commit b237d80, with the 360 ohm shunt across the LNA's load tank and
the bifilar balun sections:

+------------------------------------------------+--------------+--------------+
| Figure                                         | Worst (dB)   | 2.45 GHz (dB)|
+================================================+==============+==============+
| nf_max_db, LNA and balun (nf bench)            | 2.54         |              |
+------------------------------------------------+--------------+--------------+
| nf_front_estimate_db, to the quad's input      | 4.57         |              |
+------------------------------------------------+--------------+--------------+
| nf_chain_estimate_db, whole chain              | 5.92         | 5.73         |
+------------------------------------------------+--------------+--------------+

The bench's chain gain is 22.42 dB, as chain_cg reads at tt, and the front gain to RFP and
RFN is 11.15 dB, so the mixer and IF buffer give 11.27 dB. Over the six corners the whole-chain
estimate runs from 4.30 dB (ff_cold) to 8.00 dB (ss_hot).

With the earlier balun sections the same bench gave 4.20 dB to the quad's input and 5.69 dB for
the whole chain at tt (5.51 dB at 2.45 GHz), and 4.33 to 7.68 dB over the corners. The bifilar
sections lose 0.2 dB less, but their lower input resistance takes 2.5 dB off the LNA's gain to
OUT, so the stages after the balun count for more.

Before the shunt, the same bench at tt gave 2.24 dB for the LNA and balun, 3.59 dB to the quad's
input and 4.74 dB for the whole chain (4.58 dB at 2.45 GHz), and the front end taken across RFP and
RFN instead gave 4.07 dB. The shunt gives 2 dB of gain back as IIP3, so the stages after the LNA
count for more.

Quadrature path
---------------

With two cores the bench reads the I path, across the I quad's sources and at IFOUTIP and IFOUTIN,
and leaves out the switch generators of both quads. From ``make plots`` on 2026-12-25 on the tree of
commit 692c0b8, with both cores extracted, the estimate at tt is 6.57 dB to the I quad's input and
8.02 dB for the whole I path, and 5.86 dB (ff_cold) to 10.56 dB (ss_hot) over the corners. The LNA
and balun still give 2.54 dB.
After the LNA's load was re-centred on the bifilar balun, ``make plots`` on the tree of commit
0c34ba0 gave 7.89 dB for the whole I path at tt and 5.73 dB (ff_cold) to 10.42 dB (ss_hot) over the
corners, with 2.49 dB from the LNA and balun.

The rise of about 2 dB at tt against the single path follows from the split. Each core carries half
the RF current, while its common-gate pair and bleed at half the current keep half their noise
power, so each path's own mixer noise counts twice as much against the signal. The Q core's
common-gate pair also adds its noise at RFP and RFN. The figure is that of one path alone. Ideal
combination of I and Q adds the wanted signal in amplitude and the two cores' own noise in power,
which would win back up to 3 dB of the cores' share, but no run here simulates the combined output.

The estimate leaves out:

- Noise folded from the image band at 2.41 GHz, which a single-sideband figure of a mixer with
  no image filter would add.
- Noise converted by the LO harmonics.
- Switch noise while the quad commutates. Held at balance, the switches alone would add 4.3 to
  the noise factor at the IF, which is why they cannot be kept in a .noise run and are left out.
- Flicker noise converted to the IF.
