# Device voltage in power-down, attempt 3

On a scratch copy of commit 6574c9e the IB lines and the bias core's NMOS gate were left floating instead of pulled to VSS, so that the mirrors' drains sit above VSS.

| Item | Value |
|---|---|
| Run | `signoff sim signoff/venmix.toml power --corner ff_cold_high` on that copy, 2026-12-25 |
| Largest voltage | 1.9800 V, a Q-core quad switch, gate to body |
| Devices over 1.95 V | 73 of 196 |
| Side effect | The LNA's M1 and M2 leak 60 nA, because their gate floats up |
| Cause | As in attempt 2: the NMOS gates on nets that resistors tie to VDD. The PMOS mirrors hold less |


The largest voltage is read from the device table that the power bench prints after 1 ms with EN low (operating point of the transient), against the 1.95 V of the own row power_down_device_voltage. The record is written up by hand from the run's post log, which the note "Device voltage in power-down" summarises.
