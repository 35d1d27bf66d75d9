# Plots

Every picture here is generated. Rerun its target rather than editing it.

| Picture | Target | Generator |
|---|---|---|
| s11.png, nf.png, cmrr.png, if_gain.png, two_tone.png | `make plots` | doc/plots.py |
| ctrl_timing.png | `make ctrl-diagram` | doc/ctrl_timing.py, from the control logic's testbench |
