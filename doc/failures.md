# Design failures

Each failure met while building the first loop, with its cause and the fix that was kept. The
oscillator's own list is in the oscillator note, and is repeated here in short.

## Oscillator

| Symptom | Cause | Fix |
|---|---|---|
| No oscillation, 1.7 mA a core | With VG2 at 0.75 V the tails had 0.1 V across them | VG2 raised to 0.80 V, pair and tails widened |
| Start-up took 14 ns at code 15 | Separate tail sources per side degenerated each half | The pair shares one source node |
| Reversed rotation | With separate sources the other rotation had more gain | Tj couples core j's drains to core j+1's gates, S1 on the N gate, T3 crossed |
| Ring ran at 4.95 GHz | Too little tank capacitance | L1 2.9 nH, L2 8.7 nH, 260 fF fixed capacitor, bank rescaled |
| Band step of 58 MHz from code 7 to 8 | Off-switch parasitics of the lower bits | MSB trimmed to 238 fF |
| Kvco fell to 105 MHz/V at 0.80 V | The lowest varactor section switched below 0.30 V | Section bias raised to 0.71 and 0.87 V, the VVAR section doubled |
| The product's phase tree pulled the ring 2.5 % below its bench, where 60 fF stood in for the buffers | The 9 um2 buffer pairs and their drivers load the drains more than 60 fF | The loop bench scans all bands at each corner and takes the band nearest 4.0 GHz (band 6 at tt) |

## Clock chain

| Symptom | Cause | Fix |
|---|---|---|
| Tailed CML latches did not regenerate | With the clock near 1.05 V the clock pair sat in triode over the tail | Tail-less clock pairs, gates AC-coupled and biased from a one-unit replica |
| Dividers rested at their balance point in simulation | Nothing breaks the tie in a symmetric latch pair | Benches kick one output of each divider once its clock runs |
| Second divider did not toggle at 0.3 V swing | Only about 0.12 V reached its clock gates through the couplers | Divider loads 1 kohm, div_drv loads 1.2 kohm |
| Retime edge about 950 ps late | Tailed latch | Rebuilt with the divider's latch, clock devices at half density |
| ph_buf drew 1.09 mA | Tail mirror gained 9 % with its drain above the reference's | 44 tail fingers instead of 48 |

## Reference path, detector, pump and bias

| Symptom | Cause | Fix |
|---|---|---|
| UP and DN skewed 15 to 25 ps | Q_N switches one inverter ahead of Q | Dummy load on Q_N and cross-coupled aligners |
| Reset delay 154 ps at tt | sg13g2_dlygate4sd1_1 too fast | sg13g2_dlygate4sd2_1, 212 ps at tt |
| Icp moved 8 to 15 % over VCTRL | Output conductance of the weak-inversion sink | Cascoded sink, reference and replica |
| Icp 10 % high | Narrow-width effect in 1 um reference fingers | Fingers lengthened to 1.12 um |
| Matching loop collapsed at ss_hot, VCTRL 0.8 V | A plain differential pair can't pull its output below its tail node | Symmetric OTA with folded output |
| Unit current moved 41 %/V with the supply | No cascodes in the PTAT loop and sinks | Cascodes throughout, 0.5 % over 1.14 to 1.26 V |
| VVAR could not reach the oscillator's 1.0 V | The cascoded source needs 0.35 V of headroom | VVAR's source has no cascode; 1.02 V at tt |

## Loop bench

| Symptom | Cause | Fix |
|---|---|---|
| Transistor run: VTUNE rose from 0.59 to 1.1 V before the first feedback edge, and the correction read as the wrong sign | The detector's flip-flops came out of the operating point with UP set, so the pump charged VCTRL for 8 ns | The run presets the flip-flops cleared, as the detector rests in lock |
| Transistor run started 3 MHz off lock | The whole loop runs 0.1 % away from the ring-and-tree tuning run at the same VTUNE | The pilot run's own frequency corrects the lock voltage |
| Settling run: operating point failed | The behavioural phase integrator drove DC current into its leak resistor | Its node starts at zero by `.ic` |
| Settling run: edge times scattered by 25 ps | A 100 ps maximum step was too coarse for the behavioural edges | 40 ps, within 6 ps of a 20 ps run at a fifth of the time |
| Waveform file rejected | ngspice writes the stop time twice | The loader drops a repeated time point and still rejects time that goes back |
