# Ring and first divider from rest

This run checks that the ring and the first div2_cml start together from rest at band 15 at ss_hot with no kick of any sort.

## Run

The deck was a scratch deck outside the repository, run once by hand in ngspice on one thread. It held bias_ref, vco_ring and ph_tree with 30 fF a side on every phase. PH0's div_drv drove the first div2_cml, which was loaded by the second div2_cml with its cml2cmos and retime, and every biased block took its unit from bias_ref. BAND was 15 and VTUNE was tied to bias_ref's VMID through 2 kohm. The bias was enabled from the start, and RING_EN rose from 0 to VDD between 3 and 4 ns. Nothing else disturbed the circuit: no current pulse, no initial condition and no offset source.

| Setting | Value |
|---|---|
| Corner | ss_hot from the signoff header (ss, 1.14 V, 125 C, R and C wcs, coil_q 10) |
| Netlist | Schematic, cells of the working tree with the redesigned cells/vco_core.spice (not yet committed, md5 829abb61) and the divider of this change (cross pairs 1.75 times the data pairs, 1.5 kohm loads, 20 uA/um) |
| Transient | 40 ns at a 5 ps step, 170 s on one thread |

## Result

| Quantity (ring start deck, ss_hot, schematic) | Value |
|---|---|
| Ring drain swing a side, 30 to 40 ns | below 0.02 mV |
| PH0 swing a side, 30 to 40 ns | 0.3 mV |
| First div2_cml input swing a side | 8.8 mV at 3.96 GHz |
| First div2_cml output swing a side | 0.197 V at 1.979 GHz |
| Second div2_cml output swing a side | 0.361 V at 0.990 GHz |

The ring did not start. Its drains stayed at their balanced point for the 36 ns after RING_EN rose, so no ring swing and no time to start can be given. The run did not record the cores' currents, so it does not show why.

The first divider did not divide a clock. It ran free from about 2 ns, before RING_EN rose, at 1.979 GHz, and the 8.8 mV at its input is its own kickback at twice that rate. The second divider divided that output by exactly two. Note that a divided count therefore cannot tell a running ring from a dead one, because the free-running first divider gives the count of a ring near 3.96 GHz.

A run with a started ring, and the first divider's start against it, is still open.
