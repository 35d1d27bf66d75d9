IF output offset limit
======================

The IF buffer is a pair of NMOS source followers, DC-coupled to the mixer load, each with a 1.2 mA
NMOS sink. A differential offset at the IF output leaves the common mode where it is and lowers one
output by half the offset, so it comes straight off that side's sink margin. The margin is least at
ss_hot_low, where the follower output sits only 0.10 V above the sink's Vdsat (0.100 V in
``signoff sim signoff/venmix_core.toml chain_cg --corner ss_hot_low --schematic``, 2026-12-25).

Derivation
----------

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
  at the mixer's IF nodes. The switches keep at least 0.46 V of Vds at ss_hot_low against the 0.25 V
  they need, and the follower's drains sit above its gate, so the input range is not at risk.
- The specification sets no IF stage after VENMIX. At 20 MHz that stage can be AC-coupled, and a
  DC-coupled one must accept 20 mV of differential offset, which the datasheet must state.

Measured
--------

``signoff sim signoff/venmix_core.toml chain_cg --corner tt --schematic --samples 10`` on
2026-12-25, with the core's schematic because its layout is not in this tree yet:

.. list-table::
   :header-rows: 1

   * - Sample
     - cg_db
     - if_offset_mv
   * - 1
     - 25.15
     - -0.07
   * - 2
     - 25.28
     - -0.21
   * - 3
     - 25.26
     - 3.07
   * - 4
     - 25.53
     - -0.60
   * - 5
     - 25.22
     - 1.57
   * - 6
     - 25.56
     - -1.67
   * - 7
     - 25.15
     - -6.84
   * - 8
     - 24.92
     - -2.86
   * - 9
     - 25.26
     - -2.94
   * - 10
     - 25.65
     - -0.48

The worst sample holds a third of the limit. Note that mismatch also moves the common mode and the
sink's Vdsat. The same ten seeds at ss_hot_low, run once while checking the derivation, left the P
sink with 0.047 to 0.136 V of margin, so the offset is the smaller of the two threats to that sink.
