LNA stability above the band
============================

The stability row takes the least Edwards-Sinsky mu of the LNA two-port from 0.1 to 10 GHz, and
at every corner that least value sat on the 10 GHz edge, because mu was still falling there. An
edge minimum says nothing about what happens just above it, so we swept further.

The stability bench now runs from 0.1 to 60 GHz in 10 MHz steps. The row still judges 0.1 to
10 GHz, and the script prints the least mu over the whole sweep, where it lies, its value at
60 GHz and the count of interior minima (mu_sweep_min, mu_sweep_min_ghz, mu_top, mu_dips).

The figures below come from ``signoff sim signoff/venmix.toml stability --corner tt`` and
``--corner ff_cold_high`` on 2026-12-25, on the schematic.

.. list-table::
   :header-rows: 1

   * - Frequency (GHz)
     - mu at tt
     - mu at ff_cold_high
   * - 2.45
     - 1.283
     - 1.277
   * - 10
     - 1.053
     - 1.043
   * - 20
     - 1.026
     - 1.020
   * - 40
     - 1.011
     - 1.008
   * - 60
     - 1.006
     - 1.004

Above 1 GHz mu falls at every step, with no interior minimum at either corner. The same run at
ss_hot, ss_cold, ff_cold and ss_hot_low also gave mu_dips of 0, with mu at 60 GHz between 1.005 and
1.008.

The fall is the two-port turning reactive, not a gain peak. |S21| drops from 2.74 at 2.45 GHz to
0.023 at 10 GHz and below 0.001 past 30 GHz at tt, while |S22| rises toward 1 as the drain and
tank capacitance short OUT (0.949 at 10 GHz, 0.994 at 60 GHz). With the transmission gone, mu
reduces to 1/|S22|, which matches the computed mu to four digits at 10, 30 and 60 GHz, so it
approaches 1 from above and cannot cross it while the port stays passive.
