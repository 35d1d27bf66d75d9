Control logic first cut
=======================

The first cut of venmix_ctrl (commit bae39b4) sequenced the power-up correctly at its default counts,
but its gain settling and its counter did not hold to the counts.

Failure
-------

We ran the testbench of commit be3a4cc on a copy of that tree with the first cut's RTL in place
(``python3 -m measure.ctrl_bench`` in the copy). At the default counts every power-up, power-down,
clock-stop and reset check passed, and only the gain settling failed. The bench printed:

.. list-table::
   :header-rows: 1

   * - Counts (BIAS, RF, GAIN)
     - Failures
   * - 16, 32, 8 (defaults)
     - 10
   * - 1, 1, 1
     - 29
   * - 70, 130, 90
     - 84377

At the defaults, READY came back 11 edges after a change of GAIN_LOW instead of 12, and a gain
request seen exactly GAIN_CYCLES - 1 cycles before READY raised READY one cycle short of
GAIN_CYCLES after the change.

Cause
-----

- A request while READY was high reloaded the count to GAIN_CYCLES - 1 as READY fell, but LOW_GAIN
  only moved on the next cycle, so the gain had one cycle less than GAIN_CYCLES to settle.
- While settling, a gain change kept the running count when it was at least GAIN_CYCLES - 1, but a
  count of exactly GAIN_CYCLES - 1 raises READY GAIN_CYCLES - 1 cycles later.
- The counter was 6 bits wide and loaded through 6-bit casts. Counts above 64 wrapped without
  warning, and a GAIN_CYCLES of 1 loaded 0 and then counted down through 63.

Fix
---

- Leaving READY for a gain change loads 0, so the next cycle, which moves LOW_GAIN, finds the count
  below GAIN_CYCLES and reloads it from the change.
- A gain change while settling reloads GAIN_CYCLES - 1 whenever the running count is at most that
  value.
- The counter width follows the longest count, every count must be at least 1 (an elaboration error
  otherwise), and the testbench runs counts of 1 and counts past 64 and 128 as well as the defaults.

With these changes the bench prints failures = 0 in all three sets (``signoff sim
signoff/venmix.toml ctrl``, commit be3a4cc).
