Model image rejection from the LO phase alone
=============================================

The first cut of the model's Q path took each core's gain from the mixer's block run and the
I/Q phase error from the LO bench alone. At tt it gave 57.99 dB of image rejection against the
transistor chain's 54.31 dB, 3.7 dB apart, so the agreement row of 2 dB failed.

Cause
-----

The mixer block run showed that the two cores do not convert with the same phase against their
own LO fundamentals. The Q core's IF lags its LO-referred phase by 0.11 degrees more than the I
core's, because the two polyphase outputs reach the quads with slightly different amplitudes and
waveforms (0.425 V against 0.429 V differential peak at tt), and a switching quad follows its
gate waveform, not only its fundamental. The LO phase error at the quad gates was 0.06 degrees,
and the chain's I/Q phase error 0.18 degrees.

Fix
---

The mixer's block run now also gives the Q core's conversion phase relative to the I core's
(mixer_q_phase_deg), each against the LO at its own gates. The model keeps the LO bench's phase
error beside it. Neither comes from the chain run that the row judges. With both, the model gave
54.46 dB at tt against the transistors' 54.31 dB (`signoff sim signoff/venmix.toml model --corner tt`
for the block records, then the model rerun with the added parameter, on the tree of bae39b4 with
the model changes).
