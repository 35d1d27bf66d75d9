Power bench under the co-simulated logic
========================================

The power bench runs venmix_ctrl in Icarus through d_cosim, compiled into the run folder by a
shell command in .control before the first analysis, which is when d_cosim loads it. Three first
attempts failed.

The logic never ran
-------------------

With no timescale in the compiled sources the Icarus shim stepped the logic in units of 1 s, so no
output ever changed and every enable stayed low without an error. The bench's wrapper now sets
1 ns / 1 ps, and its last output echoes EN. The post script fails the run unless the echo repeats
every EN edge within 5 ns, which also checks the vector bit order.

A run took over 16 minutes
--------------------------

`tran 1n` capped the step at 1 ns through the whole millisecond of power-down, and one run at tt
had used 16 minutes of CPU before it was stopped. With `tran 0.5u` the clock's edges still bound
the step while the logic runs, and a whole run takes about 15 s.

The supply current rang
-----------------------

At steps of 0.5 us trapezoidal integration rang in the supply current, about 32 uA of either sign
on alternate steps through the power-down, against a true current under 1 nA at tt. The bench now
uses Gear integration, and the current reads 0.54 nA at tt, steady over the averaging window
(``signoff sim signoff/venmix.toml power --corner tt`` on commit 9974be6, 27 s for this run and
its 85 C companion one after the other).
