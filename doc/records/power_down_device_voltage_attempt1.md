# Device voltage in power-down, attempt 1

The first cut opened the start-up string at its top with two stacked PMOS, each 1 um wide and 0.5 um long.

| Item | Value |
|---|---|
| Run | `signoff sim signoff/venmix.toml power` at ff_cold_high, on the tree of commit 9974be6, 2026-12-25 |
| Largest voltage | 2.0692 V, the upper switch of the stack (xsub), drain to source |
| Devices over 1.95 V | 87 of 204 |
| Cause | The stack's mid node was lifted above VDD when BIAS_EN fell, and at -40 C nothing leaked it back |


The largest voltage is read from the device table that the power bench prints after 1 ms with EN low (operating point of the transient), against the 1.95 V of the own row power_down_device_voltage. The record is written up by hand from the run's post log, which the note "Device voltage in power-down" summarises.
