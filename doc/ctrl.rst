Control logic
=============

venmix_ctrl sequences the receiver's power-up and gain from the SoC's 32 MHz reference clock. It is
synthesised onto sky130_fd_sc_hd and runs from VDD, so its outputs drive the analog enables
directly. It raises the bias first, enables the RF blocks once the bias has settled, and raises
READY once the chain has settled. EN low drops every output at once without a clock, so the SoC may
stop CLK while the receiver is powered down.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - SoC reference, 32 MHz. May stop while EN is low
   * - RST_N
     - in
     - Asynchronous reset, active low. Acts as EN does
   * - EN
     - in
     - Receiver enable. Low clears every register at once, and its rise is synchronised to CLK
   * - GAIN_LOW
     - in
     - Gain request, high for low gain. Synchronised to CLK
   * - BIAS_EN
     - out
     - Bias core enable
   * - RF_EN
     - out
     - LNA, LO path, mixer and IF buffer enable
   * - LOW_GAIN
     - out
     - Low-gain steering, high selects low gain. Moves only while READY is low
   * - READY
     - out
     - The chain has settled at the gain that LOW_GAIN selects

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Counts
   * - BIAS_CYCLES
     - 8
     - BIAS_EN to RF_EN
   * - RF_CYCLES
     - 24
     - RF_EN to READY
   * - GAIN_CYCLES
     - 16
     - A change of LOW_GAIN to READY

The counts come from the analog settling at the worst corner, with margin. The bias reference
settles within 5 percent in at most 45 ns after BIAS_EN (ss_cold), against 250 ns counted, and the
four IF common modes in at most 427 ns after RF_EN (ss_hot), against 750 ns, both from the power
bench (``signoff sim signoff/venmix.toml power`` at every corner on commit 9974be6). The LNA's
steering gates and cascode node settle within 5 percent in at most 304 ns after LOW_GAIN changes
(ss_cold, back to high gain), against 500 ns, from ``make gain-switch`` on commit 85b76df. Each count
must be at least 1, and the counter is as wide as the longest count needs. The testbench reads the
counts from the instance, so it follows the defaults.

Operation
---------

EN and RST_N are combined into one clear. The release passes through a two-stage synchroniser, and
the sequencer leaves OFF one cycle after the synchroniser's output rises. In OFF the other registers
hold their reset values and their D inputs equal those values, so only the synchronisers' first
stages can see a new value at the release edge.

.. list-table::
   :header-rows: 1

   * - Event
     - Rising CLK edges after EN rises
   * - BIAS_EN rises
     - 3
   * - RF_EN rises, and LOW_GAIN takes the synchronised GAIN_LOW
     - 3 + BIAS_CYCLES (11)
   * - READY rises
     - 3 + BIAS_CYCLES + RF_CYCLES (35, 1.08 us from EN)

GAIN_LOW passes through its own two-stage synchroniser and is compared with LOW_GAIN every cycle:

- Before RF_EN rises, the request is simply taken when RF_EN rises.
- While the chain settles, LOW_GAIN follows at once and READY waits for the longer of the settling
  already counting and GAIN_CYCLES from the change.
- Once READY is high, a change drops READY on the cycle that it is seen, LOW_GAIN follows on the next
  cycle, and READY returns GAIN_CYCLES after that. From a change of GAIN_LOW that is GAIN_CYCLES + 4
  edges (20).

The SoC should treat a change of GAIN_LOW as a request to be made between packets and wait for READY.

EN or RST_N low clears every output through the registers' asynchronous clears, with no clock. After
the flow, EN falling reaches the outputs in at most 2.13 ns at the slow corner. Any low pulse on EN
that clears the registers restarts the whole sequence. EN and RST_N must come from glitch-free
registers at the SoC, because a runt shorter than the clears' minimum pulse width could clear some
registers and not others.

Testbench
---------

benches/logic/venmix_ctrl_tb.sv is self-checking and runs in Icarus (``iverilog -g2012``, ``vvp``). It
compares the four outputs at every CLK edge with the sequence that the counts give, and checks at
all times that outputs move only on a CLK edge or all fall together with EN or RST_N, that RF_EN never
comes without BIAS_EN nor READY without RF_EN, and that LOW_GAIN moves only while READY is low. It
covers:

- reset with EN low, and RST_N falling and released at several points of the sequence
- EN falling after every edge of the power-up and of a gain settling, all outputs low 0.1 ns later
- a gain request after every edge from EN rising to READY, in both directions
- EN falling with CLK stopped low and stopped high, 10 us with no clock, EN rising before the clock
  returns
- a 2 ns low pulse on EN while ready, and high pulses on EN between and across clock edges

measure/ctrl_bench.py compiles and runs it three times: at the defaults, with every count at 1, and
with counts of 70, 130 and 90, which need a counter wider than 6 and 7 bits. It prints the figures of
the default run and the failures of all three, and exits non-zero when compilation or a run fails or
a figure is missing. It is the command bench ``ctrl`` in signoff/venmix.toml, with no_corners, and
the row ctrl_failures holds the failures to 0. The planted fault tests/faults/ctrl_ready_early.patch
raises READY one count early and fails that row.

Figures from ``make ctrl-bench`` (``signoff sim signoff/venmix.toml ctrl``) on commit 85b76df:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - en_to_bias_en_cycles
     - 3
   * - en_to_rf_en_cycles
     - 11
   * - en_to_ready_cycles
     - 35
   * - en_to_ready_us
     - 1.0848
   * - gain_to_ready_cycles
     - 20
   * - failures
     - 0

With the fault applied to a copy of commit be3a4cc, at the first counts (16, 32 and 8), the bench
printed failures = 426, en_to_ready_cycles = 50 and gain_to_ready_cycles = 11.

``make ctrl-diagram`` draws doc/plots/ctrl_timing.png from the testbench's first sequence, with the VCD
under build/ctrl/.

Flow
----

flow/venmix_ctrl/ holds the OpenROAD flow's configuration for sky130hd. ``make ctrl-flow`` runs the
command bench ``ctrl_flow``, which runs the flow through 6_finish and the kit's KLayout deck with
WORK_HOME in its own run folder, so nothing is written under the flow's own tree. It reads the flow's
reports and fails on a missing report or an unparsed line.

- The flow repairs and reports two corners in one session. ss at 1.60 V and 100 C is slower than the
  supply's lowest point (1.62 V, 85 C). The kit has no fast Liberty above 1.95 V, so ff at 1.95 V and
  -40 C stands for 1.98 V. We estimate that the 30 mV shortens delays by a few percent, which on the
  0.39 ns hold paths is well inside the flow's hold margin of 0.1 ns. No run at 1.98 V was made.
- The clock is 31.25 ns with 0.2 ns of setup and 0.05 ns of hold uncertainty, and every cell and
  wire is derated 5 percent late for setup and 5 percent early for hold, at both corners. Without the
  derate the same tree gave 0.70 ns of setup and 0.17 ns of hold slack (``signoff run`` on commit
  85b76df).
- EN, RST_N and GAIN_LOW are asynchronous. They keep a 5 ns bound from the pin to every register with
  no hold or removal check, in place of a clocked budget.
- The clears are timed through to Q, and EN or RST_N to every output is bounded at 3 ns. Paths through
  one register's clear into another are false, because every register clears at once.
- Timing is repaired again once the clock tree is built, with the SDC read again and clocks
  propagated. conb_1 (the synchroniser's tied-high input) is padded by one site before every
  legalisation, to avoid the npc.2 violation that it can cause beside some cells.

Figures from ``make ctrl-flow`` on the tree of commit 508f2d7, at the default counts of 8, 24
and 16, with the 5 percent derate:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 0.5568
     - 2.0555
   * - Worst hold slack (ns)
     - 0.6295
     - 0.1563

The setup figure is set by the 3 ns bound on the power-down drop. At the first counts (commit
be3a4cc, ``make ctrl-flow``) that drop, EN to LOW_GAIN, took 2.13 ns at slow and 0.71 ns at fast, the
worst register-to-register setup slack was 26.96 ns, and the clears' recovery kept 3.88 ns against
their 5 ns bound, both at the slow corner. Those path figures were read with OpenROAD's report_checks
from that run's 6_final.odb, SDC and SPEF, and were not read again at the present counts.

DRC violations are 0 after detailed routing and 0 from the KLayout deck on the final GDS, and no pin
is in antenna violation. The die is 60 um by 60 um with a 50 um core, holding 79 cells in 952 um2
with the tap cells. At the first counts the flow gave 78 cells (17 registers, 43 gates, 6 inverters,
9 repair buffers and 3 clock buffers) in 937 um2, and the whole run, with the DRC, took 81 s.

Leakage
-------

The power-down row counts the logic's own current with its clock stopped. measure/ctrl_leakage.py
synthesises the RTL with yosys, maps it onto the Liberty of the corner and adds up each cell's
leakage. A cell's leakage is the largest of its state values and its cell_leakage_power. In most
cells the largest state sets it, but in a few of the ff Liberty's cells cell_leakage_power is the
larger, so both are read. The current is that power over the corner's VDD.

.. list-table::
   :header-rows: 1

   * - Liberty
     - VDD (V)
     - Synthesised (uA)
     - Routed netlist (uA)
   * - tt_025C_1v80
     - 1.80
     - 0.000298
     - 0.000352
   * - ff_100C_1v95
     - 1.95
     - 0.717
     - 0.808

The ff Liberty at 100 C stands for the row's 85 C and 1.98 V. It is hotter, which leaks more, and
30 mV lower in supply. The synthesised figures come from ``make ctrl-leakage``
(``python -m measure.ctrl_leakage``) on commit be3a4cc, at the first counts. The routed figures come
from ``python -m measure.ctrl_leakage --netlist`` on the flow's 6_final.v from the run above, which
adds the repair and clock buffers. Both fit the 10 uA at ff with room for the analog blocks.

The power bench adds the logic's leakage to its own figure at every corner. Its post script
synthesises the RTL at that run's corner onto the sky130_fd_sc_hd Liberty of the same process at or
above the corner's temperature (tt_100C_1v80 for tt at 27 C, ff_100C_1v95 for ff at 85 C,
ff_n40C_1v95 at -40 C, and the ss_n40C_1v60 and ss_100C_1v60 files for ss), so the logic is never
taken at a kinder temperature than the corner's. The synthesised netlist leaves out the flow's repair
and clock buffers, about 13 percent of the leakage at ff.

In the analog benches
---------------------

The power bench co-simulates venmix_ctrl in Icarus through ngspice's d_cosim, with one input vector
(CLK, RST_N, EN, GAIN_LOW) and one output vector (BIAS_EN, RF_EN, LOW_GAIN, READY, and EN echoed to
check the bit order). We chose the co-simulation over PWL enables because the wake-up row then
follows the RTL's own counts, and a change of a count or of the sequencing reaches the analog row
without a number copied by hand. The deck compiles the RTL before its first analysis, and the clock
stops for the 1 ms of power-down, as the SoC may stop it.

The benches that judge the chain at its operating point (chain_cg, chain_low, s11, nf, cmrr, lo,
stress, startup and the model bench) hold the enables at the levels that the logic holds once READY
is high, through sources of their own, so that the supply current stays the receiver's. The
stability bench, which holds the LNA and the bias alone, ties them to the bias block's own supply.
chain_low, s11 and nf also run with LOW_GAIN high. The gain-switch record steps LOW_GAIN with a
1 ns edge, as the logic's register would, because it measures the analog settling that sets
GAIN_CYCLES.
