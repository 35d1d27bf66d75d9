Enable levels and the 1.95 V rating
===================================

The power-down switches sit in venmix_bias and take BIAS_EN and RF_EN, which swing from VSS to
VDD. At ff_cold_high VDD is 1.98 V, so a gate driven straight from an enable, or a node driven to
the opposite rail by an inverter, can hold more than the kit's 1.95 V.

Failure
-------

In the first cut each enable reached the NMOS gates through a divider tap at 0.95 of its level, but
the RF_EN complement came from an inverter whose NMOS source sat on VSS. With RF_EN high the
inverter's output was at VSS and its PMOS drain held the whole supply to its source. The stress
bench at tt read device_vmax_op_v = 1.800 V on xirp across drain and source, which is 1.98 V at
ff_cold_high. The bias complement already had its low tap and read 0.95 of VDD.

Fix
---

Both dividers now have three strips (one unit, eighteen units, one unit), and each complement's
inverter returns to the 0.05 tap instead of VSS. With the enables high every switch gate lies
between 0.05 and 0.95 of VDD or at VDD on a PMOS, so the on-state table is unchanged from main at
every corner: device_voltage reads 1.926 V at ff_cold_high, set by an IF follower as before, and
the enable switches and inverters come next at 0.95 of 1.98 V, 1.881 V. Figures from ``signoff
sim signoff/venmix.toml stress startup --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_low,ff_cold_high``
on commit 9974be6.

Power-down
----------

With no current flowing in power-down, every net settles at a rail or near one. The bias core's
PMOS gates sit at VDD with its NMOS gates and IB lines at VSS, the loads pull the quad drains, the
follower gates and the LO pairs' gates to VDD, and every switch gate is at a rail. Many devices then
hold the whole supply between two terminals (87 of 204 at ff, 1.98 V and 85 C). The power bench
prints the largest device voltage and the count in power-down. Meeting 1.95 V there would need a
supply scheme that keeps every NMOS terminal below VDD with no current, which this chain does not
have. The count and the leakage figures come from ``signoff sim signoff/venmix.toml power`` on
commit 9974be6.

The floating node between the two PMOS of the start-up string's switch is lifted above VDD when
their gates rise at power-down, and at -40 C it leaks away too slowly to return within 1 ms. The
power bench reads it as the largest device voltage in power-down at the cold corners.
