IF follower drain at the full rail
==================================

The first stress run read 1.979 V at ff_cold, from drain to body of an IF follower, because the
followers' drains sat on VDD while their bodies are at VSS. That is over the kit's 1.95 V across any
two terminals. The block runs had checked gate, drain and source voltages but not the body.

The follower drains now sit behind 31.5 ohm of res_high_po with a 2 pF MIM to VSS, which drops
about 75 mV at 2.4 mA. The stress bench reads 1.912 V at ff_cold and 1.924 V at ff_cold_high, and
the chain gain at tt moved from 25.41 to 25.39 dB.
