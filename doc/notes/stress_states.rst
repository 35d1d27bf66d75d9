Stress bench in three states
============================

The stress bench judges the device voltages and saturation margins in high gain, in low gain and in
power-down with the LO running. Each state follows the last in one ngspice run: the enables are
altered, a new operating point is taken with its device table, and a short transient records the LO
and RF swing.

A second transient started from the first one's reactive state
----------------------------------------------------------------

In the first cut the low-gain state followed the high-gain transient with only `alter` and `op`. Its
device table was right, with xm3 on and xm2b off, but the low-gain record began with lna_out at
1.715 V instead of the operating point's 1.701 V and kicked to 2.30 V within 0.13 ns, so the device
voltage row read 2.299 V on the LNA cascode at tt (``signoff sim signoff/venmix.toml stress --corner
tt`` on the working tree that became commit ea3e441). The same deck without the earlier transient stayed at 1.701 V, and with a 0.5 ns transient
ahead of it lna_out rose to 3.03 V. ngspice carried the earlier transient's inductor and capacitor
state into the next one. Every state after the first now begins with `reset`, which rebuilds the
circuit and drops earlier alterations, so each state sets its own enables. With the reset the
low-gain record stays within 2 mV of its operating point over the first nanosecond.
