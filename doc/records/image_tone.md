# Image rejection read directly

The chain's irr_db is an estimate from the I/Q gain and phase error of the wanted tone alone. We check it by applying the image tone at 2.41 GHz in its own run, with the LO at 2.43 GHz and the same available power of -40 dBm, and combining the IF outputs as an ideal receiver would (I + jQ). The wanted sideband, with I leading Q, adds and the image cancels. The direct rejection is the combined output of the wanted run over that of the image run, each referred to its own available source amplitude.

The direct figure also holds the LNA and balun's gain step between 2.41 and 2.45 GHz, which the estimate does not see. wanted_over_image_db gives that step as the mean single-path gain of the wanted run over the image run.

| Figure | tt |
|---|---|
| irr_db, estimate from the wanted run (dB) | 55.00 |
| irr_direct_db, image tone applied (dB) | 54.88 |
| irr_error_db, direct less estimate (dB) | -0.11 |
| wanted_over_image_db (dB) | -0.18 |

Run with `signoff sim records/venmix.toml image_tone --corner tt --schematic -j 1` (bench image_tone, post measure/image_tone.py), every block as a schematic with its wire-load estimates. The extracted core has not been run here.
