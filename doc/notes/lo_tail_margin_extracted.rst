LO tail margin on the extracted buffer
======================================

The LO bench read the tail's Vds and Vdsat by the schematic's device name,
``@m.xdut.xlobufi.xtail...``. Magic names the extracted devices X0, X1 and so on, and draws the
tail as 20 unit fingers, so that name does not exist once the buffer is drawn.

The bench now prints the device table after the operating point, and measure/lo.py takes the
tail devices from the run's own netlist (cells.spice in the run folder): every MOSFET of
venmix_lobuf whose drain and source are tail and VSS, in either order. It fails when the netlist
has no such device, when one of them is missing from the table or carries no current, or when a
name in the table is cut short.

Failure
-------

The first extracted run (``signoff sim`` at tt with the buffer's layout key added, on the working
tree that became commit 5e4a8ba) read
lo_tail_margin_i_v = -0.751 V. Half the fingers are drawn with their drain on VSS and their
source on the tail, and ngspice reports a negative Vds for them.

Fix
---

The margin is taken as abs(Vds) - abs(Vdsat), as the stress bench's saturation margin is. The
extracted run then reads 0.500 V, the same as the schematic (0.4998 V on both).
