# LO pins driven out of balance

The LO pins are driven 1 dB and 5 degrees out of balance (LOINP 0.5 dB up and 2.5 degrees early, LOINN 0.5 dB down and 2.5 degrees late), and the LO and chain benches are read at tt. The polyphase passes the differential part of the drive, and the common-mode part reaches the buffers only through the RC spread, which the limiting buffers remove.

| Figure | Balanced drive | 1 dB and 5 degrees |
|---|---|---|
| lo_phase_deg, I/Q phase error at the quad gates (deg) | 0.061 | 0.068 |
| lo_swing_v, least differential LO peak at the quads (V) | 0.425 | 0.425 |
| iq_gain_db (dB) | 0.020 | 0.020 |
| iq_phase_deg (deg) | 0.176 | 0.172 |
| irr_db (dB) | 54.31 | 54.46 |
| cg_db, worse path (dB) | 20.36 | 20.36 |

The imbalanced drive comes from `make lo-imbalance` (`signoff sim records/venmix.toml lo chain_cg --corner tt --at lo_gain_db=1 --at lo_phase_deg=5`) on the tree of commit 692c0b8, 2026-12-25. The balanced column is the sign-off run `signoff run signoff/venmix.toml` on the same tree. Both have the mixer cores extracted.
