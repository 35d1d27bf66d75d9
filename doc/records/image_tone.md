# Image rejection read directly

The chain's irr_db is an estimate from the I/Q gain and phase error of the wanted tone alone. We check it by applying the image tone at 2.41 GHz in its own run, with the LO at 2.43 GHz and the same available power of -40 dBm, and combining the IF outputs as an ideal receiver would (I + jQ). The wanted sideband, with I leading Q, adds and the image cancels. The direct rejection is the combined output of the wanted run over that of the image run, each referred to its own available source amplitude.

The direct figure also holds the LNA and balun's gain step between 2.41 and 2.45 GHz, which the estimate does not see. wanted_over_image_db gives that step as the mean single-path gain of the wanted run over the image run.

| Figure | tt |
|---|---|
| irr_db, estimate from the wanted run (dB) | 54.31 |
| irr_direct_db, image tone applied (dB) | 54.27 |
| irr_error_db, direct less estimate (dB) | -0.04 |
| wanted_over_image_db (dB) | -0.18 |

Run with `make image-tone` (`signoff sim records/venmix.toml image_tone --corner tt`, bench image_tone, post measure/image_tone.py) on the tree of commit 692c0b8, 2026-12-25, with the mixer cores extracted and every other block a schematic with its wire-load estimates. The estimate agrees with the chain_cg figure of the same corner in the sign-off run.
