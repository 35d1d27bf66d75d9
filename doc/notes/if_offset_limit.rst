IF output offset limit
======================

The limit of 20 mV of either sign was set on the single path, and the derivation below is kept as it
was made there. With the quadrature path each IF buffer has 0.7 mA sinks, and the least IF sink
margin is 0.16 V at ss_hot_low, more than the 0.10 V that the limit was derived from (chain_cg in
``signoff run signoff/venmix.toml`` on the tree of commit 692c0b8, 2026-12-25, cores extracted). The
limit therefore still costs at most 1 dB of the level at which a sink leaves saturation.

Over the ten mismatch samples at tt the offset of the worse path lies from -6.7 to 9.5 mV
(``signoff run signoff/venmix_core.toml`` on the same tree). With no mismatch it is 0.003 to 0.004 mV
at the six corners, because the LO buses are now shielded from the quad's sources (the layout note).

Single path, history
--------------------

The rest of this note describes the single-path design of commit b237d80 and its runs.

The IF buffer is a pair of NMOS source followers, DC-coupled to the mixer load, each with a 1.2 mA
NMOS sink. A differential offset at the IF output leaves the common mode where it is and lowers one
output by half the offset, so it comes straight off that side's sink margin. The margin is least at
ss_hot_low. When the limit was set, with the LO loads still on VDD, the follower output sat only
0.10 V above the sink's Vdsat there (0.100 V in ``signoff sim signoff/venmix_core.toml chain_cg
--corner ss_hot_low --schematic``, 2026-12-25). The LO loads now hang from a small drop, and the
margin there is 0.19 V on the extracted core (``signoff run signoff/venmix.toml``, 2026-12-25). We
keep the limit derived from the smaller margin, so it still holds if the margin falls back.

Derivation
~~~~~~~~~~

The same run gives 24.5 dB of conversion gain, so -40 dBm at the RF input gives 53 mV peak at the
IF output, 26 mV a side. A side then leaves saturation at about 0.10 V peak, near -28.5 dBm at the
input. An offset V lowers that level by 20 log10(0.10 / (0.10 - V/2)) dB, and we allow it 1 dB,
which is 21.7 mV, rounded down:

.. list-table::
   :header-rows: 1

   * - Offset (mV)
     - Loss of the saturation level (dB)
   * - 10
     - 0.45
   * - 20
     - 0.92
   * - 40
     - 1.9

The limit is 20 mV of either sign, over ten mismatch samples at tt. It was set before any offset
was measured.

The other bounds are looser:

- The follower's input carries the offset divided by the buffer gain (about 0.77), so 13 mV a side
  at the mixer's IF nodes. The switches keep at least 0.68 V of Vds at ss_hot_low against the 0.25 V
  they need, and the follower's drains sit above its gate, so the input range is not at risk.
- The specification sets no IF stage after VENMIX. At 20 MHz that stage can be AC-coupled, and a
  DC-coupled one must accept 20 mV of differential offset, which the datasheet must state.

Measured
~~~~~~~~

``signoff run signoff/venmix_core.toml`` on 2026-12-25, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Sample
     - cg_db
     - if_offset_mv
   * - 1
     - 24.03
     - -1.16
   * - 2
     - 24.27
     - -4.66
   * - 3
     - 24.41
     - 3.24
   * - 4
     - 24.56
     - -4.49
   * - 5
     - 24.01
     - -4.88
   * - 6
     - 24.18
     - -0.35
   * - 7
     - 23.54
     - 0.55
   * - 8
     - 24.15
     - -2.35
   * - 9
     - 24.06
     - -3.73
   * - 10
     - 24.42
     - -0.52

The worst sample holds a quarter of the limit. With no mismatch the extracted core gives -1.0 to
-1.9 mV at the six corners, against 0.001 mV on the schematic, so about -1.7 mV at tt is systematic.
Capacitance alone moves no DC level, so it comes from the small wiring imbalance of the quad's
nets, which the LO drive rectifies.

Note that mismatch also moves the common mode and the sink's Vdsat. Before the LO load drop, the same
ten seeds at ss_hot_low on the schematic left the P sink with 0.047 to 0.136 V of margin. On the
extracted core with the drop they leave 0.136 to 0.233 V, with offsets of -4.9 to 4.1 mV
(``signoff sim signoff/venmix_core.toml chain_cg --corner ss_hot_low --samples 10``, 2026-12-25). The
offset is the smaller of the two threats to that sink. No row holds the sink margin under mismatch.
