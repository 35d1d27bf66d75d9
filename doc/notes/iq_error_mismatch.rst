I/Q error under mismatch
========================

The two mixer cores share the balun outputs and one common-gate gate node, so the RF current splits
between I and Q by device matching alone. Each core's common-gate pair feeds its quad sources (XP,
XN), where the switches' transconductance and the node capacitance form a pole near the RF. The
bleed PMOS takes about half of the pair's current, so the switches carry what is left. The image
rejection under mismatch is judged by the row image_rejection_mismatch, at least 30 dB in each of
ten samples at tt with the drawn blocks extracted.

Failure
-------

The row passed by the draw. On the tree of commit bd5610a the worst of CI's ten samples was
30.75 dB (sample 9, 0.270 dB and -2.81 degrees), and on the tree of commit 08dbf5b, which only adds
devices in the LO path, it was 32.19 dB. The spreads over those ten samples, one sigma:

.. list-table::
   :header-rows: 1

   * - Tree
     - iq_gain_db (dB)
     - iq_phase_deg (deg)
     - Least irr_db (dB)
   * - bd5610a
     - 0.150
     - 0.985
     - 30.75
   * - 08dbf5b
     - 0.140
     - 0.826
     - 32.19

The second comes from ``signoff sim signoff/venmix.toml chain_cg --corner tt --samples 10`` in a
scratch copy of that commit, with the cores extracted. The first comes from the copy with every
device's mismatch in the study below, which gives the same 30.75 dB as the sign-off run.

Where the error comes from
--------------------------

We split the mismatch by groups of devices. In scratch copies of the tree of commit bd5610a, the
extracted core was pasted in as the core's schematic, so that every finger keeps its own draw and
the wiring capacitance stays in. Every kit device outside the group under study was given
mult=1e12, which the kit's models use only in the mismatch term, so each remaining device keeps
the draw that it has in the full run. Each copy ran ``signoff sim signoff/venmix.toml chain_cg
--corner tt --samples 10 --schematic`` on CI's ten seeds. The run without mismatch gives
0.020 dB and 0.176 degrees in every copy.

.. list-table:: One-sigma spread over ten samples, mismatch in one group only
   :header-rows: 1

   * - Group with mismatch
     - iq_gain_db (dB)
     - iq_phase_deg (deg)
     - Least irr_db (dB)
   * - Every device
     - 0.150
     - 0.985
     - 30.75
   * - Common-gate pairs of both cores
     - 0.109
     - 0.972
     - 34.28
   * - Bleed PMOS of both cores
     - 0.002
     - 0.158
     - 48.68
   * - Switching quads
     - 0.008
     - 0.056
     - 52.39
   * - LO buffers
     - 0.023
     - 0.719
     - 39.86
   * - LO buffers, transistors only
     - 0.026
     - 0.709
     - 39.69
   * - LO buffers and polyphase
     - 0.023
     - 0.735
     - 39.59
   * - Loads, IF buffers, bias, LNA and balun
     - 0.051
     - 0.126
     - 44.55

- The common-gate pairs set almost all of the gain error and half of the phase variance. Their
  phase and gain errors move together, about -7 degrees per dB, which is what a current error in
  the switches does through the pole at the quad sources. A pair's threshold error changes its
  current by gm times that error, the switches take all of it, and their transconductance moves
  the pole.
- The LO buffers set the other half of the phase variance, almost all of it through their
  transistors (the pair, the tail and the mirror) rather than their loads. The polyphase adds
  little to them.
- The bleed, the quads and the rest are small.

The extraction matters here. Every 2 um finger is a device of its own, and the kit scales the
threshold mismatch with factors of the device's own width and length, so ten extracted fingers of
the pair spread 1.3 times as much as the schematic's single 20 um device. On the schematic core
the same ten samples gave 0.105 dB and 0.60 degrees, with 36.1 dB at worst.

A longer common-gate pair
-------------------------

We drew the common-gate pair at 0.3 um instead of 0.15 um, at the same width and finger count,
with the replica and the two bleed reference units in venmix_cgbias at 0.3 um as well, so that the
pair still carries ten replica currents. By the kit's model a 2 um finger at 0.3 um has 0.55 of the
threshold spread of one at 0.15 um. In that copy the layout script read the pair's length from the
netlist, and the core stayed DRC and LVS clean at the same area (399.2 um2), with 95.3 fF of wiring
against 94.4 fF (``signoff run signoff/venmix_core.toml --only drc,lvs,pex``).

- With the pair's mismatch alone and the same draws as in the table above, the spreads fell from
  0.109 dB and 0.972 degrees to 0.037 dB and 0.511 degrees.
- Over CI's ten samples on the tree of commit 08dbf5b, with the cores extracted, the spreads fell
  from 0.140 dB and 0.826 degrees to 0.059 dB and 0.568 degrees, and the least irr_db rose from
  32.19 to 38.67 dB.

.. list-table:: Cost at tt, cores extracted, tree of commit 08dbf5b
   :header-rows: 1

   * - Figure
     - 0.15 um pair
     - 0.3 um pair
   * - cg_db (dB)
     - 20.37
     - 19.17
   * - power_mw (mW)
     - 19.29
     - 19.48
   * - Core area (um2)
     - 399.2
     - 399.2

The pair at 0.3 um carries 0.978 mA a side over both cores against 0.931 mA at 0.15 um, which is
the power. Its lower transconductance costs the gain. At the six corners the longer pair held
conversion_gain (16.59 dB at ss_cold), balun_cmrr (29.9 dB at ss_hot), noise_figure (3.68 dB at
ss_hot, 2.49 dB at tt) and device_voltage (1.926 V at ff_cold_high), from ``signoff sim
signoff/venmix.toml chain_cg nf cmrr stress --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_low,ff_cold_high
--samples 0`` in the same scratch copy.

Why it was not kept
-------------------

The same run missed saturation_margin at ss_hot_low. The bleed reference unit xbra had -16 mV of
margin, because every device on the replica's gate takes the replica's larger overdrive at 0.3 um
while its drain sits one PMOS diode below the 1.62 V supply. Runs of ``signoff sim
signoff/venmix.toml stress --corner ss_hot_low --schematic`` in scratch copies of the tree of
commit 5e4a8ba bound the length:

.. list-table::
   :header-rows: 1

   * - Pair, replica and reference length (um)
     - Bleed and diode length (um)
     - Least margin at ss_hot_low (mV)
     - Device
   * - 0.15
     - 0.5
     - 107.8
     - xbra
   * - 0.2
     - 0.5
     - 47.6
     - xbra
   * - 0.25
     - 0.5
     - 6.9
     - xbra
   * - 0.3
     - 0.35
     - 41.0
     - xcgn
   * - 0.3
     - 0.3
     - 38.6
     - xcgn

A shorter bleed and diode lift the reference's drain, but then the pair itself runs short of
margin, since its drain sits one switch VGS below the loaded IF node. Every length that meets the
50 mV row at ss_hot_low is within 0.05 um of the minimum and buys little. We therefore kept the
0.15 um pair, and the core, its bias and its layout are unchanged.

What is open
------------

- The pair's share of the phase error needs headroom at ss_hot_low first: a higher drain for the
  pair (a smaller load drop, which costs gain) and a bleed reference whose drain does not follow
  the PMOS diode. Then the pair can be lengthened as above.
- On the tree of commit bd5610a the LO buffers set the other half of the phase variance (0.72
  degrees alone). The polyphase adds little to them.
- Over thirty samples outside CI on the tree of commit 5e4a8ba, with the LO path drawn, the
  committed design spreads 0.130 dB and 1.34 degrees, with gain and phase errors correlated at
  -0.78 as the pair's own errors are. The worst sample gives 30.68 dB, and the fit puts 1.8 percent
  of parts under 30 dB, so about one set of ten in six would miss the row. The figures are in the
  record "Image rejection under mismatch outside CI" (make irr-mismatch).
