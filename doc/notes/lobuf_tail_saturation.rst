LO buffer tail out of saturation at 1.62 V
==========================================

The LO buffer's tail is a 30-unit copy of the 50 uA mirror unit, under an NMOS CML pair whose gates
sit one 6 kohm drop below VDD. The tail's drain is therefore the gate common mode less the pair's
VGS. With the constant-gm bias, that drop and the tail current are both largest at ss, 1.62 V and
85 C with low resistors, which leaves the tail the least room there.

Failure
-------

With 2 um mirror units the tail left saturation at ss_hot_low and had 45 mV of margin at ss_hot.
At ss_hot_low it carried 1.70 mA against the 2.42 mA that the 80.7 uA reference asked for. Figures
from ``signoff sim signoff/venmix.toml stress --corner X`` and ``signoff sim signoff/venmix.toml
chain_cg --corner X`` on 2026-12-25, on the tree of commit 06e9b2e with the earlier balun
section, which does not set the LO buffer's operating point. The tail currents in this note come
from the same operating point, printed from the stress bench's generated deck:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail Vds (V)
     - Tail Vdsat (V)
     - Margin (V)
     - device_vmax_v (V)
     - cg_db (dB)
   * - tt
     - 0.529
     - 0.250
     - 0.279
     - 1.723
     - 22.30
   * - ss_hot
     - 0.339
     - 0.294
     - 0.045
     - 1.539
     - 20.55
   * - ss_cold
     - 0.444
     - 0.166
     - 0.278
     - 1.569
     - 19.70
   * - ff_cold
     - 0.755
     - 0.194
     - 0.561
     - 1.912
     - 23.13
   * - ss_hot_low
     - 0.227
     - 0.370
     - -0.143
     - 1.515
     - 21.26
   * - ff_cold_high
     - 0.836
     - 0.160
     - 0.676
     - 1.924
     - 22.83

Cause
-----

The 2 um units at L 0.5 um run at a high overdrive. At ss_hot_low the reference needed 1.09 V of VGS
and the tail 0.37 V of Vdsat. At the same corner the gates sat at 1.19 V and the pair, with its
source lifted above the body, needed 0.96 V of VGS, so the tail kept only 0.23 V.

Fix
---

We changed two things:

- The reference, gate-bias and tail units are 10 um wide at the same L 0.5 um, as in the IF
  buffer's mirror, so the ratio stays 1:30. The tail is 300 um in 30 fingers. Its Vdsat at
  ss_hot_low falls from 0.37 to 0.18 V.
- The CML pair is 40 um wide in 10 fingers of 4 um, twice the old width at the same L. Its VGS at
  ss_hot_low falls by 80 mV.

The wider units alone were not enough. Once the tail is in saturation it draws its full current at
ss_hot_low, so the pair's VGS rises and takes back most of the gain in Vdsat. On the stress bench at
ss_hot_low the margin was 0.001 V with 10 um units and 0.035 V with 20 um units, both with the old
pair. With the 40 um pair and 10 um units it is 0.082 V.

The wider pair adds gate capacitance against the 0.25 pF divider, and the gate swing at tt falls from
0.155 to 0.150 V peak on each side. The pair now steers the tail current more fully, so the LO swing
on the quad's gates at tt rises from 0.97 to 1.10 V peak to peak differential. The 20 to 80 percent
rise of LOP - LON in the stress waveform falls from 79 to 73 ps.

We left the gate bias where it is. The 6 kohm drop at ff_cold_high is about half the drop at
ss_hot_low, so raising the bias by the 0.2 V that ss_hot_low needs would raise the gates at
ff_cold_high by about 0.1 V. With the new pair they peak at 1.887 V there, against a limit of
1.95 V.

Results
-------

From the same two benches on the same tree and date, with the new sizes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail Vds (V)
     - Tail Vdsat (V)
     - Margin (V)
     - device_vmax_v (V)
     - cg_db (dB)
   * - tt
     - 0.589
     - 0.125
     - 0.463
     - 1.723
     - 22.53
   * - ss_hot
     - 0.395
     - 0.147
     - 0.248
     - 1.538
     - 20.87
   * - ss_cold
     - 0.491
     - 0.083
     - 0.408
     - 1.569
     - 19.89
   * - ff_cold
     - 0.825
     - 0.097
     - 0.727
     - 1.912
     - 23.30
   * - ss_hot_low
     - 0.265
     - 0.183
     - 0.082
     - 1.514
     - 21.63
   * - ff_cold_high
     - 0.894
     - 0.081
     - 0.813
     - 1.924
     - 22.98

The reference and gate-bias units keep at least 0.59 V of margin at every corner. The gain rises by
0.16 to 0.37 dB, most at ss_hot_low. The tail carries 1.48 mA at tt, against 1.44 mA before, and the
supply power at tt goes from 17.38 to 17.48 mW.

device_vmax_v moves by less than 1 mV at every corner. The larger LO swing lifts the off side of LOP
and LON, so at ss_cold and ff_cold_high the quad's gates now set the row, by under 0.5 mV over the
IF follower's operating point. At ff_cold_high the off side rises to 1.923 V against 1.919 V before,
which leaves 26 mV below the limit.

At ss_hot_low the tail now carries 2.23 mA, so the LO common mode falls from 1.24 to 1.12 V. The
mixer's common-gate device keeps 0.34 V against the 0.2 V that it needs (0.40 V before), the IF sink
margin rises from 0.19 to 0.21 V and the supply power there goes from 22.63 to 23.44 mW.

The stress bench now prints the least Vds - Vdsat over every conducting MOSFET at the operating
point, the start-up sense pair excepted, and the project's own row saturation_margin holds it to
at least 50 mV at every corner in CI.
