# Device voltage in power-down, attempt 2

One 1 um long PMOS opens the string, so there is no floating mid node. This is the design that is kept.

| Item | Value |
|---|---|
| Run | `signoff sim signoff/venmix.toml power` at every corner, on the tree of commit 6574c9e, 2026-12-25 |
| Largest voltage | 1.9800 V at ff_cold and ff_cold_high, a Q-core quad switch, gate to body |
| Devices over 1.95 V | 87 of 203 at ff_cold_high, none at the 1.62 V and 1.8 V corners |
| Cause | With no current, every NMOS gate that a resistor ties to VDD holds the whole supply to its body |


The largest voltage is read from the device table that the power bench prints after 1 ms with EN low (operating point of the transient), against the 1.95 V of the own row power_down_device_voltage. The record is written up by hand from the run's post log, which the note "Device voltage in power-down" summarises.
