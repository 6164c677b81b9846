# Ring and first divider from rest

This run checks whether the ring and the first div2_cml start together from rest at band 15 at ss_hot with no kick of any sort.

## Run

The deck is benches/ring_start.sp, run by the notes bench (`make bench-notes CORNER=ss_hot JOB=ring_start`) at commit e32f671, whose cells are those of run J: the coil taps and phase buffers on VREG with 600 pF on the rail, the tails at 44 units and VVAR's pull-ups on their own reference. The deck holds bias_ref, vreg, vco_ring and ph_tree with 30 fF a side on every phase. PH0's div_drv drives the first div2_cml, which is loaded by the second div2_cml with its cml2cmos and retime, and every biased block takes its unit from bias_ref. BAND is 15 and VTUNE is tied to bias_ref's VMID through 2 kohm. The bias is enabled from the start, and RING_EN rises from 0 to VDD between 3 and 4 ns. Nothing else disturbs the circuit: no current pulse, no initial condition and no offset source.

| Setting | Value |
|---|---|
| Corner | ss_hot (ss, 1.14 V, 125 C, R and C wcs, coil_q 10) |
| Netlist | Schematic |
| Transient | 40 ns at a 5 ps step, 52.9 CPU-seconds on one thread, 8023 accepted time points |

## Result

Swings a side are a quarter of the differential peak-to-peak from 30 to 40 ns, and frequencies are taken from the rising zero crossings after 30 ns.

| Quantity (ring_start, ss_hot, schematic, commit e32f671) | Value |
|---|---|
| Ring drain swing a side (core 0) | 0.01 mV |
| PH0 swing a side | 0.26 mV |
| First div2_cml input swing a side | 8.92 mV at 3.968 GHz |
| First div2_cml output swing a side | 0.194 V at 1.984 GHz |
| Second div2_cml output swing a side | 0.357 V at 0.992 GHz |

The ring did not start. Its drains stayed at their balanced point for the 36 ns after RING_EN rose, so no ring swing and no time to start can be given. A perfectly symmetric ring rests at its balance point in a noiseless simulation, so this run does not show whether the ring starts on silicon; the startup row's noise-level starts must show that (ring_start_rest in `signoff/pending`).

The first divider did not divide a clock. It ran free at 1.984 GHz, and the 8.92 mV at its input is its own kickback at twice that rate. The second divider divided that output by exactly two. A divided count therefore cannot tell a running ring from a dead one, because the free-running first divider gives the count of a ring near 3.97 GHz.

The same run on the cells of commit a282e72, before the rail (taps fed from VDD through 58 ohm, tails at 36 units), gave the same result: 0.01 mV at the drains, 8.65 mV at the first divider's input and the first divider free at 1.984 GHz.
