# Design failures

Each failure met while building the loop, with its cause and the fix that was kept. Figures are
from the schematic, in the bench named, on the design of the round the entry belongs to.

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
| With the bank's inverters on VREG, push_low at ss_hot rose from 8.45 to 11.25 MHz/V (sens_vdd from -5.9 to -8.6), and with the switch gates on VREG as well to 19.38 MHz/V (sens_vdd -23.9, the tail's sensitivity +179 against +18.3), with band 3 no lower than band 2 (pushing and ring steps at ss_hot, schematic, commit 24a2dc5, each change on a VREG port of vco_core; at ff_cold the inverters on VREG left the off nodes near 0.41 V with at most 14 mV of gate-source voltage) | The off nodes' share of the ripple offsets the gate path, and 0.85 V of gate drive costs the on switches the tank's Q (the bank's loss at band 8 rose from 0.34 to 0.57 mS across the tank) | Bank kept on VDD. The gate path needs a level that neither follows VDD nor gives up the drive |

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

## Second round: oscillator core

| Symptom | Cause | Fix |
|---|---|---|
| Ring started in the 135 degree mode at 8.7 GHz with separate tail sources joined by 2 pF | Each half is degenerated by its own tail, more at 4 GHz than in the upper mode | Shared source node kept, with C_F cut to 10 fF so its second harmonic is 76 mV against 0.24 V before |
| Ring started from rest in the 135 degree mode at tt band 15 with 6 pF between separate sources | As above | As above |
| VVAR moved by 0.72 of a VDD ripple | Its pull-up was in triode with 0.08 V across it | VVAR at 0.87 V from weak-inversion pull-ups |
| Drain swing at ss_hot band 15 fell to 0.06 V | A VG2 follower sat at 0.80 V and took the tails out of saturation | VG2 back on a PMOS diode of two units |
| Drains peaked at 1.76 V at ff_cold band 0 with 4.0 mA a core | Tail ratio of 44 | Tail ratio 32, 2.5 mA a core |
| Ring starts from rest in the 135 degree mode at 9.16 GHz at ff_cold band 0 | Open: the upper mode has the larger small-signal gain at the smallest tank capacitance | Open, listed in signoff/pending |
| Kvco falls to 28 to 48 MHz/V above 0.65 V in every band | Every varactor section switches below about 0.5 V, because VVAR can't rise toward 1.1 V and still reject the supply | One floating pair a side (gate coupled to one drain, channel to the other): least Kvco 148 MHz/V or more, flatness 19 to 44 %, still open |
| A band bit that turns on took 4 to 11 ns to settle | Off switches are held at VDD through 50 kohm, so a switch conducts only once its nodes have discharged | The ring step only turns bits off within a transient |
| Band 15 at ss_hot read above band 14 | Start-up took about 10 ns with a 200 uA kick into one node | The ring step kicks 1 mA across the tank, waits 10 ns in its first slot and checks that the swing no longer grows (replaced, see below) |
| The frequency moved by up to 50 MHz over the first 6 ns of a ring run | A kick into one tank set off the ring's other modes, which beat with the wanted one | Short kicks into all four tanks, each core 31 ps after the one before, so the first slot is 4.5 ns |

## Second round: pump and hold levels

| Symptom | Cause | Fix |
|---|---|---|
| VMIDH reached 0.806 V at ss_hot | 0.75 V nominal left no room for the resistor corner | VMIDH 0.65 V and VMIDL 0.42 V |
| Hold switches reached 13 kohm at VMID at ss, -40 C | 2/4 um transmission gates | 8/16 um, 3.85 kohm at worst |
| Icp R1 moved +6.4 and -4.4 % against VMID's +9.4 and -7.1 % | The 1/1.12 um reference fingers changed with the corner | Every 5 uA finger is the IB_CP diode's own 4/2 um device |
| UP ran 6.3 % above DN at VCTRL 0.80 V at ff, 1.14 V, 125 C | The matching amplifier's 2/1 um loads put its pair in triode | Loads 8/0.5 um, 0.33 % at worst |
| Mismatch read 200 % at ss, -40 C | The DC sweep landed in bias_ref's zero-current state | The pump deck is a transient staircase of 500 ns a level |
| Ripple read 22 % high | 20 ps time step | 10 ps |

## Second round: logic

| Symptom | Cause | Fix |
|---|---|---|
| FB_CK and Q4 counters ran four times slower in Icarus | A Gray-to-binary function | A reduction-XOR expression |
| FB_CK and Q4 counters stayed unknown | RSTB started low with no falling edge | The bench drives a reset edge, and the reset test checks every output |

## Second round: dividers, phase loads and C2

| Symptom | Cause | Fix |
|---|---|---|
| The first loop's div2_cml never divided without a kick, ran free at small swings, and had a stable balanced state under a large clock | Equal data and cross-coupled pairs | Cross pairs 1.75 times the data pairs, 1.5 kohm loads, 20 uA/um; divides from rest down to 102 mV a side at the worst crossing |
| rot_load and div_load were lighter than the inputs they copy | Dummies with their drains at VSS miss the real devices' Miller charge | Wider dummies on a diode bias, within 0.2 and 0.8 fF |
| The divider step counted a free-running stage's kickback as the clock | Counting at the divider's pins | Cycles are counted at the source |
| A slow kick hid the doubled mode | A 0.4 ns kick puts little energy near 8 to 9 GHz | Mode checks use a 20 ps, 20 fC kick |
| The doubled mode started from rest at ff_cold band 0 with C2 = 60 fF and held once started with 30 fF | The gate-side resonance came down to 9.7 to 10.4 GHz, where the pair still has gain at the least tank capacitance | C2 = 15 fF, which puts it at 11.1 GHz |
| The ring and first divider did not start from rest at band 15 at ss_hot with no kick | A perfectly symmetric ring rests at its balance point in a noiseless simulation | Open: the noise-level starts of the phases bench judge start-up |

## Second round: pushing and loop bench

| Symptom | Cause | Fix |
|---|---|---|
| The ring pushes 46 to 157 MHz/V against 8 | The varactor gates are AC-coupled to the drains, which sit on VDD, and follow them above about 2 MHz | The floating pair carries the ripple on both terminals (36 to 51 MHz/V); the rest comes through VVAR, open |
| The two paths' delays differ by 40 to 247 ps/V | retime's tail-less clock devices, with AC-coupled gates, turned the clock's VDD-referred common mode into latch current | A tail under each retime clock pair, its gates on a replica diode: 2.8 to 19.3 ps/V |
| A ring with every bias held by ideal sources drifted 1.2 MHz from the real one | Bias and VG2 move 2 to 3 mV as the gate charge redistributes after start-up | Every ring run is compared with a run of the same circuit, and nodes are moved by small calibrated currents |
| The sensitivity window at ss_hot caught the start-up | That ring starts about 2 ns later | The window starts 4.5 ns after the swing reaches 90 % |
| The transistor run's error grew for two cycles, and the model differed by 29 to 41 % | The AC-coupled reference receiver is still settling, so REF_CK's period falls from 8.020 to 8.000 ns over the ten cycles | Open, listed in signoff/pending |
| A transistor run failed on a cell being added | cells/top is included live while the cell netlist is a snapshot | Rerun |
| The whole run's loop bench stopped at ss_hot: the scan chose band 8, and band 7, tuned next, reached only 3.977 GHz | The scan read codes after a bit turned on several steps off (code 7 at 4.273 GHz), and only one neighbour was tried | Bands are tuned one after another toward 4.0 GHz, up to five |

## Second round: varactor, second attempt

| Symptom | Cause | Fix |
|---|---|---|
| The top of the window (0.65 to 0.80 V) gets almost no Kvco | The varactor gate bias is limited to about 0.92 V by the supply-rejection rule, and a flat Kvco needs a section near 1.1 V | Open, listed in signoff/pending |
| A PMOS varactor in accumulation tuned the wrong way | With its gate biased at 0.3 to 0.8 V it is in inversion inside the window | Not adopted |
| A floating NMOS pair gave 29 to 50 % flatness at tt but about 1.8 pF on VTUNE | Each device's channel charges through 50 kohm | Not adopted; the ring step's 3 ns load window misses that charge |

## Third round

| Symptom | Cause | Fix |
|---|---|---|
| Varactor sections turned round (gate on VTUNE, channel on a low bias) tuned the wrong way | Inversion grows as the gate rises above the channel, so the capacitance rises with VTUNE | Not used; the floating pair keeps a rising frequency |
| VVAR moves 30 % of a VDD ripple with the floating pair | The cores' eight gate feeds couple about 2.2 pF from the drains into a node held by 4 pF | A 200 pF MOS capacitor on VVAR (fourth round): 1.9 to 2.5 % |
| A ring deck cut after the phase buffers ran about 10 MHz high and moved Kvco by 6 to 9 % | The phase tree's own load on the drains is more than the 60 fF that stood in for it | The ring deck keeps the whole tree |
| The divider's least swing read one amplitude step high with 6 ns segments | The stage had not settled after the frequency step | 8 ns segments kept |
| The VTUNE load read 7 % high right after the first slot | The varactor feeds were still settling | The load step waits 5 ns |
| In the transistor run REF_CK came about 60 ps late over the first cycles | The AC-coupled receiver's sine started at a zero crossing, which leaves a decaying offset on its 20 ns coupling | The source rests at 0 V and steps to the sine's trough |
| The reference input carried -0.4 V of DC from the start | ngspice's SIN holds its phase's value before its delay | A pulse source in series cancels it until the reference starts |
| The loop model disagreed with runs whose VTUNE crosses segments of the tuning curve | One Kvco at the lock point | The model steps through the measured curve from the run's own start state |
| cml2cmos biased from a threshold reference left the paths 58 ps/V apart at ss_hot | The output inverter's trip point follows VDD while its input slews slowly, and the two paths' input edges differ | Not used; retime was fixed instead |
| The transistor run did not start with the floating-pair core at ss_hot | The bench's clock sense had one threshold at zero, and the balanced divider at the operating point made it alternate | 20 mV of hysteresis in the sense, which lies in the testbench |

## Fourth round

| Symptom | Cause | Fix |
|---|---|---|
| The loop model missed the transistor run by 30 % at ss_hot | The floating pair's channel nodes lag VTUNE by 3.1 to 3.7 ns, the tune run's 2 ns window read 0.48 pF of 1.37, and its points sat 30 to 40 mV above the channel voltage, so the curve read 5 to 12 MHz low | A fourth node behind R_ch in the model and the settling run, the load fitted over 16 ns, and the points placed at the channel voltage |
| The PTAT current followed VDD by 17 %/V at ss_hot | The shared cascode gate at 0.77 V put one cascode in triode | The loop's cascodes take their own gate |
| bias_ref stayed at zero current after EN rose with the supply already up at ss, 1.14 V, -40 C | A node charged while the loop's cascodes were off, and the start-up device held the kick low | A pull-up of under 1 uA on the cascodes' gate while enabled |
| The bank's off nodes peaked at 1.605 V at ff_cold band 0 | Nodes held at VDD swing with the drains, so a lower drain common mode does not help them | The off nodes rest at 0.55 of VDD on a divider |
| The drains lost their shape with 3.75 pF on the primary's tap | The tap resonated with the winding | 15 pF on the tap, which also cuts its second harmonic from 41 to 3.2 mV at tt |
| The transient operating point failed in bias_ref at ss, 1.14 V, -40 C, band 3 with a 50/50 kohm bank divider | The solver's path, since a plain .op of the same deck converged | 60 kohm to VSS in the divider |
| The ring broke up near 11 GHz at ss, 1.14 V, -40 C band 15 with tails at 44 units | A component near three times the band's frequency, close to the gate side's resonance | Tails at 36 units with a 58 ohm tap; the rest of the swing needs amplitude control |
| The model bench stopped at tt with the hold levels missing | spur, in the ring's lane, needs the pump's levels and ran before the pump finished once the ring was reused from the cache | spur runs after both lanes |
| The pushing step picked band 8 in one run and band 9 in the next | It took the ring step's figures when that lane had finished, else probed | It always probes |
| The calibrated bandwidth reached 4.37 MHz at ss_hot band 7 in run E while band 6 gave 3.26 (run E was built partly on reused deck results, so these figures are superseded) | The chord below VMID spans 1.3 times the one above it, so bands fast at VMID read a larger slope and got fewer pump units, and band 7's upper chord also runs into the curve's flattening above 0.65 V | The lower chord is scaled by 49/64 in the logic, and TARGET resets to 820. The figures after the fix came from a model-bench run built on run E's stored block results and are superseded by the whole run's bandwidth row |

## Attempts moved from the design notes

| Symptom | Cause | Fix |
|---|---|---|
| Three staggered NMOS varactor sections gave a Kvco 76 to 127 % from its value at VMID, down to 31 to 56 MHz/V above 0.65 V (ring step) | Every section switches below about 0.5 V | Floating pair: 19 to 44 % and at least 148 MHz/V in the ring step of that round |
| Raising VVAR toward 1.1 V by narrowing its diode (XMvr2 40 to 4 um) moved VVAR by 27 to 72 % of a ripple at ss, 1.14 V, -40 C | The pull-up leaves saturation once VVAR passes about 0.92 V there | VVAR kept near 0.87 V; Kvco flatness stays open |
| With the staggered sections 37 to 89 % of a supply ripple appeared across the varactor (.ac, 5 to 50 MHz) | Gate on a coupled node, channel on VTUNE held | Floating pair, both terminals on the drains: 0.1 to 3.4 % |
| The pushing step's prediction overstated the tones 1.4 to 3.2 times with the floating pair | The sum counted the gates' ripple and had no term for the channel nodes, which carry the same ripple | The channel nodes are a path of their own in the step |
| Drains and bank off nodes peaked at 1.605 to 1.645 V at ff_cold band 0 with the taps on VDD (screening deck) | The drains' common mode sat at VDD | Taps fed through 58 ohm with 15 pF, tails 36 times the diode, bank off nodes at 0.55 of VDD |
| Tails at 40 and 44 times with 79 and 93 ohm taps broke up near 11 GHz at ss, 1.14 V, -40 C band 15 (ring step, swing read 0.015 V) | A component at three times the band's frequency, near the gate-side resonance | 36 times with 58 ohm, clean there |
| Two 100 kohm bank dividers lowered band 0 by 2.0 % | Their own capacitance on the switch nodes | 50 and 60 kohm |
| The settling run held lock for only 51 cycles at ss_hot in 200 cycles | Lock came after 148 cycles there | 240 reference cycles |
| The calibrated bandwidth left 4.0 MHz in one band at ss_hot and one at ff_cold, each at ICP code 7, once the channel node was in the model (ring step alone at each corner with the model) | TARGET at its former reset value of 1097 | TARGET lowered, and later the lower chord scaled (entry above) |
| Every model-bench deck of the filter fault and two figures of the pending list came from stored results of another run | A content-addressed result cache in the deck runner reused a deck whose inputs had not changed | Cache removed; every deck is simulated in the run that prints its figure |
| cml2cmos on a threshold reference (its tail held to about 3 %/V) cut each path's delay pushing by a third but left the paths 58 ps/V apart at ss_hot | The output inverter's trip point follows VDD while its input slews, and the reference edge (1.3 V/ns) is slower than retime's (7 V/ns) | Self-bias kept; retime given a tail instead |
| Wider ref_buf pairs (16 um) steepened the reference edge but raised ref_buf's own pushing at tt | More gate capacitance on the first stage's load | Not used |
| Separate tail sources joined by a MIM kept the sources' second harmonic (107 mV against 124 mV shared, tt band 8) | The two sources still move together at twice the frequency | Shared source node |

## Ring check and rotation detector

| Symptom | Cause | Fix |
|---|---|---|
| rot_det kept ROT high with PH0 stopped (1.14 V at tt) | With no clock the latches fall to balance, and the comparators at zero input happened to read both samples low | The second comparator's PMOS mirror is twice the diode, so a balanced second sample reads a high PH2, and RING_EN resets the second sample |
| After a reset with the ring stopped, ROT drifted up through 0.3 V within 4 ns | The reset set the latches, which could not hold without a clock | The same doubled mirror |
| With the doubled mirror on the first comparator, the +45 degree rotation read ROT low at ss_hot and 3.4 GHz, and PH1's edge moved from 20 to 25 degrees to 30 to 35 at tt and 3.4 GHz (notes bench rot_det) | A sample taken near PH1's crossing regenerates slowly, and the comparator's offset moved the decision later, past PH1's 45 degrees | The offset and the reset moved to the second sample, whose phase has 90 degrees of margin; the edges are back at 20 to 25, 25 to 30 and 10 to 20 degrees at 3.4 GHz at tt, ss_hot and ff_cold |
| The ring check would pass a dead ring or the doubled mode | One window of 96 to 160 Q4 counts, which the first divider running free (127 to 147 counts) also gives | Q4 counted at codes 15 and 0, which must differ by 10 counts or more in the tuning direction |
| The rot_det deck's operating point failed with the divider chain out of reset | The TSPC divider and retime had no consistent static state with every latch at balance | DIV_RSTB low at the start and raised with RING_EN, as the logic drives it |

## Loop bench run time and agreement

| Symptom | Cause | Fix |
|---|---|---|
| The loop bench took 49 to 83 CPU-minutes a corner in run G, 31 to 44 of them in the transistor run | Every deck that holds an XSPICE device makes ngspice cut trtol to 1 for the whole circuit, about 2.5 times the time points of the same run at 7 | `set xtrtol=7` in the pilot and transistor decks |
| The pilot read the whole loop about 3.5 MHz away from the tuning run for the step size alone | The pilot stepped at about 1.3 ps and the tuning run at 5 ps, and the trapezoidal rule reads a 4 GHz oscillator low by (omega h)^2/12 | One step setting across the search, tuning, pilot and transistor runs |
| The band scan read a band several codes away from the same band started from rest (code 7 at 4.273 GHz at ss_hot, whose own tuning run reached only 3.977 GHz) | A bank bit that turns on settles in tens of ns, as its off nodes slew from 0.55 of VDD through the bank's bias resistors, longer than the 2.5 ns scan step | The band is found by the logic's binary search, one run from rest for each code read, with the code applied before the operating point |
| The transistor run could pass with a loop too weak to correct by itself | It started with the reference lagging, and the ring's own drift of about 2 MHz slower over 40 ns helped that correction | The run starts with the reference leading, and VTUNE's change must have the correction's sign |
| The model agreement vouched for a loop gain up to 30 % off | The model took the filter's and pump's typed values at every corner (450 uA, where the pump gives 475.5 uA at ff_cold) | The filter and pump are simulated at the corner, and the fitted loop-gain ratio is held within 15 % |
| The loop bench at tt stopped with an error after its last deck | VTUNE's level before the first pump pulse was read from the transistor run's record after it had been cut 2 ns before the first feedback edge | VTUNE's change is read from the whole record |
| At ff_cold the settling run held lock for 36 cycles of 140, against 40 | The search's band left the trimmed lock voltage about 0.13 V above VMID, and lock came after 100 cycles | The settling run lasts 170 cycles |
| At ff_cold the transistor run's error fell only to 0.518 of the first with the reference leading, while VTUNE rose 24.2 mV as it should | The loop ran at a fixed ICP code 4, where the product's calibration picks code 5 for Kvco of 166 MHz/V, and the ring's drift works against the correction | The loop bench runs at the code of the logic's own calibration on its tuning curve and hold levels. At code 5 the error fell from 146.3 to 69.1 ps (0.472) with VTUNE rising 25.5 mV, and the settling run locked after 62 cycles and held 108 of 170 |
| gain_ratio of 0.835 for the settling run at ff_cold, against 0.85 | First taken to be the pump's DC current, as the charge reaching the filter in the transistor run is 0.93 (tt) to 0.90 (ff_cold) of that current times the net UP time | The pump is measured in pulse mode, with the product's pfd and VCTRL held. Its effective current is within 1.2 % of the DC value (471.0 against 476.6 uA at ff_cold), so the ratio moved by about 1 % only |
| gain_ratio of the settling run at ff_cold still 0.827 at code 5 (L3) | The deficit lies in the first 30 cycles, fitted from cycle 40 on the ratio is 0.958. In that part the pump's own charge a cycle (a 0 V source between pump and VCTRL in a 330 ns copy of the deck) is 0.79 to 0.85 of its current times the net UP time for 280 to 680 ps pulses, after ringing between 0.61 and 1.19 over the first ten cycles, while VCTRL rises 0.1 to 0.35 V during each pulse. With VCTRL held, pulses of 500 and 1000 ps give 0.97 to 0.99 | Not fixed; listed as a miss |
| The settling run at tt lost lock with its largest step at 100 or 200 ps (its last errors scattered up to 32 ps against the 25 ps tolerance), and at 60 ps saved only 8 % of its CPU | The detector's pulses and the edges it compares need the fine step, and a coarser one adds Newton iterations a point | The step stays at 40 ps (`runs/loop_cpu.md`) |
| With pulse marks that put short steps around each reference edge, the settling run at 100 and 200 ps still lost lock, its errors settling 30 to 40 ps from the 40 ps run's | The pump's pulses themselves, not only their reading, need the finer step | Not kept (`runs/loop_cpu.md`) |

## Model bench run time

| Symptom | Cause | Fix |
|---|---|---|
| Kvco at lock read 12 and 15 % above runs that held the band for 20 ns (run G, tt) | Bands 8 and 9 were read 2.75 ns after bit 2 turned off, on a frequency ripple of up to 5 MHz | The codes that can reach 4.0 GHz are read in the first slot or after bit 0 alone turns off |
| With bands 9 and 8 read late in one chain (15, 13, 9, 8, 0), band 9's Kvco read 170 MHz/V against 217 held | Band 9 followed bit 2's turn-off by 5.5 ns | Not kept |
| A third band (5) reached 4.0 GHz at ss_hot and moved the overlap of bands 4 and 5 from 2.03 to 2.52 steps | Band 5 was read 1.5 ns after bit 3 turned off (chain 13, 5, 1); run G read it alone in the first slot | Codes 5 to 12 and band 0 are read first or after bit 0 alone, in seven chains |
| With six chains and code 10 after bit 2, band 10 read 3.9996 GHz at 0.30 V at ff_cold and counted as reaching 4.0 GHz | No six chains read all of codes 5 to 12 first or after bit 0 | Seven chains |
| Pump levels read 300 ns into each 500 ns level at tt differed from the settled reading by 100 to 750 ppm in the UP segments | The replica loop settles slowly after UP's VCTRL steps | 500 ns levels kept |
| Pump deck with its step held to 20 ns instead of 5 ns: UP and DN readings moved by up to 254 ppm and one level's mismatch by 0.025 points at tt | The replica loop's settling after each VCTRL step is integrated coarsely | 10 ns, which moves them by at most 34 ppm and 0.003 points |
| Path delays read from 100 ns instead of 120 ns in the same tt run: path_diff_ps_per_v at 5 MHz 25.0 against 19.3 ps/V (49.8 from 80 ns) | The reference sine started at a zero crossing, which leaves a decaying offset on ref_buf's input coupling | The sine starts at its trough. Readings from 80, 100 and 120 ns then agree within 2.4 ps/V, and the paths are read from 80 to 280 ns |
| Ring step runs read over 2 ns instead of 3 ns of the same tt runs: sens_vg2_mhz_per_v -11.0 against -7.5, the prediction at 50 MHz 28.5 against 29.7 MHz/V | The bias nodes still move within the window | 3 ns kept |
| A ring step with a 4.0 ns first slot read Kvco at lock of band 9 at 191.6 MHz/V at tt, 11.5 % below the runs that held the band (216.6) | The start sets off a ripple of swing and frequency with a period of about 2.7 ns, which has not died out 4 ns after the kick, and its phase differs between tuning levels | The first slot stays at 4.5 ns |
| With a 3.0 ns first slot the bands read first came out 11 to 19 MHz high at tt, those read after bit 0 3 to 4 MHz low, and band 14 lay only 10 MHz above band 15 at VMID, against 32 MHz | The readings lie on the first swing of the start's ripple | Not kept |
| Every ring run of the pushing step started from the four tanks and read 2.5 ns earlier: the prediction at 50 MHz rose from 30.8 to 47.6 MHz/V at ff_cold and from 29.7 to 35.5 at tt, and the tone from 39.9 to 40.6 at tt | The prediction is the small difference of the gate and channel terms, and the channel and tail sensitivities move with the start and the time of the read (31 to 48 MHz/V over 3 ns windows of step runs held for 20 ns at ff_cold) | Only the band probes take the four-tank start; the ring runs keep the kick into one tank and their windows |
| Paths deck with its step limit at 20 ps and 40 ps instead of 10 ps: path_diff_ps_per_v at 5 MHz 7.8 and 26.2 against 15.5 ps/V at tt | The paths' delay shift under the tone is a few tenths of a ps, the size of the integration error at those steps | 10 ps kept |
| The ring's tone fitted against a grid through its own edges, without the quiet run: 67 to 3400 MHz/V against 39.9 at tt | The ring's frequency drifts for tens of ns after start-up | The quiet run stays the tone's reference |
| The pushing step measured ss_hot at band 9, which settles at 3.907 GHz at VMID (band 7: 3.997) | Its 5 ns probes were read from 3.5 to 4.9 ns, and the one-tank start reaches 90 % of the swing only at 5.0 ns at ss_hot (band 8 read 4.017, band 9 3.986 GHz) | The probes start from every tank, run 3 ns and are read from 1.5 to 2.9 ns: band 7 reads 4.013 and band 8 3.958 GHz, and band 7 is taken |
| The pushing step measures ff_cold at band 12, which settles at 3.968 GHz at VMID, while band 11 settles at 4.018 GHz | The probes read each band 11 to 22 MHz above its settled frequency | Open |
| The 25 MHz supply tone at ff_cold read 25.9 MHz/V in run M1 and 43.3 in run C2, and 12.1 to 25.9 MHz/V when M1's runs were refitted from 4.5 to 6.5 ns with a background of order 1 to 3 (50 MHz: 30.3 to 32.7; the same refits gave 32.4 to 35.2 and 40.2 to 40.6 MHz/V at tt and 21.5 to 30.8 and 26.8 to 29.0 at ss_hot, taps fed from VDD) | Over the 36 ns that the two tones need, the ring's slow drift after start-up against the quiet run is not quadratic, and part of it falls on the lower tone | Open: the model takes the larger of the step's and the tones' figures between 3 and 25 MHz, so the reading's error reaches the row only where the tone is the largest |

## Regulated rail

| Symptom | Cause | Fix |
|---|---|---|
| VREFR as a weighted sum of the unit loop's PTAT current and the CTAT gate-source voltage, into one rppd, moved -6.9 to +9.2 % over tt, ss_hot, ff_cold and both crossings at its best weighting (hand runs) | The gate-source voltage moves about 65 mV between ss and ff at equal temperature | The CTAT share from a substrate pnp's emitter voltage |
| With the pnp as CTAT share and the unit loop as PTAT share, VREFR still moved -1.6 to +3.3 % | The weak-inversion loop's PTAT voltage is 8 % apart between ss and ff at 125 C (0.106 and 0.115 V) | Both shares from the pnps, 1 and 8 at equal currents: 0.3500 to 0.3525 V |
| An NMOS source follower between the OTA and the pass gate: VREG 0.929 V at tt and 25 mA, the OTA's output pinned at 1.153 V | With its source on the gate near VDD - 0.55 V and its bulk on VSS, the follower drops about 0.5 V, so its input must sit near VDD | The gate held by a PMOS diode of 1/57 of the pass device, its current set by an NMOS sink from the OTA |
| With a 300 ohm degenerated sink, VREG 0.90 V at 5 mA at ff, 1.14 V, 125 C, and 6 to 9 mV of OTA input error at 25 mA | The sink still drew more than 5 mA / N at the OTA's lowest output, and the output swung 0.27 V between loads against a gain of about 40 | No degeneration, a 50 uA bleed into the diode node, and the NMOS mirror sized so that its diode sits inside the output's range |
| Phase margin 42 to 46 degrees at 5 mA at ff_cold | A 1.3 pF mirror node in the OTA (12 by 6 um loads) and the gate pole at 80:1 | 4 by 2 um loads, 57:1, 3.5 kohm in the OTA's lag network |
| VREFR's branches settled at 0.24 V with 1.5 uA, the pnps off (tt) | Two branches of resistors and pnps also balance at nearly zero current, with the OTA's pair off | A start-up that pulls the OTA's output down while a copy of the branch current is below an eighth of the PTAT copy; a first start-up that sensed the emitter's voltage released too early at 125 C |
| With 0.29 pF on the emitters, every start at ss, 1.14 V, -40 C stopped with VREG at 0.11 V and the emitters at 0.16 V | The start-up let go at 1.8 uA a branch, where the pnps and the OTA's pair are still off; its threshold, an eighth of the PTAT copy, is lowest when cold | The threshold taken from the unit current (1.25 uA against 3/8 of a branch, 3.3 uA a branch) |
| VREFR's supply transfer -19 dB at 100 kHz at ss, 1.14 V, -40 C | The OTA's pair, on emitter voltages of 0.86 V, sat in triode | The pair senses three quarters of each emitter voltage: -32 dB |
| The start transient at ff_cold stopped on a time step of 2.5e-20 s in the pnp 0.15 us after EN rose; 54 fF and then 0.29 pF on each emitter moved the stop to other runs (tt, then ff_cold again) | Newton's iterations fail to converge in the pnp as the start-up turns the branches on; the pnps' saturation current is near 1e-19 A | A 1 Tohm shunt on every node of the start deck (rshunt, 1 pA at 1 V); gmin at 1e-11 S did not help; the 0.29 pF stays to slow the turn-on |
| At ss, 1.14 V, -40 C the rail took 7 us to settle after EN, VREFR's branches falling back to the zero-current state twice | The branch OTA's output with 1 pF overshot after the start-up released it | 4 pF on the OTA's output: 3.1 us |

## Core on the rail

| Symptom | Cause | Fix |
|---|---|---|
| With the coil taps fed from VDD through 58 ohm and the phase buffers on VDD, the supply step read push_low_mhz_per_v of 19.33, 15.01 and 32.3 MHz/V at tt, ss_hot and ff_cold, and the tones 34.4 and 40.4, 22.2 and 27.6, 25.9 and 32.7 MHz/V at 25 and 50 MHz (run M1, `runs/model_cpu.md`; with bias_ref before VREFR 19.2, 15.0 and 23.2 MHz/V, runs C1 and C2) | The buffers are DC-coupled to the drains, so their own supply moves the tanks' load, and the taps move the drains' common mode (+49.5 and -31 MHz/V in a hand run of the ring at tt, design review row 32); the two cancel only in part, and a 58 ohm feed with 15 pF has its corner at 183 MHz | The taps and the buffers on VREG (run J: 5.22, 8.12 and 10.12 MHz/V) |
| With the taps on a 0.85 V rail and the tails at 36 units the swing at ss_hot, band 15 stayed at 0.172 V a side | The swing is set by the tail current, not by the drains' headroom | More tail current (next entry) |
| With the tails at 55 units the ring swung 0.306 V a side at ss_hot, but at ff_cold Kvco at lock fell to 143.0 and 124.0 MHz/V, the calibration took ICP code 7 at both reaching bands and the bandwidth came to 2.729 and 2.386 MHz with 1.82 and 2.0 dB of peaking (model bench at ff_cold, tails at 55 units, commit 5d14b9d) | The larger swing (0.515 V a side at ff_cold against 0.338 V in run I) spreads the varactor's transition, and the pump's largest code does not make up the lost gain | Tails at 44 units. The swing at ss_hot stays short of 0.3 V |
| With VG2's diode widened to 8 um the swing at ss_hot, band 15 fell to 0.047 V a side (tails at 56 units, 0.85 V source for the rail) | The pair's source fell with VG2 and put the tails in triode, and the rail's current fell from 22.2 to 18.1 mA | VG2 kept on its 4 um diode |
| The chain bench read ph_buf's current as 0.04 mA | Its loads draw from VREG, so its VDD source carries only the bias | The tail's channel current is added |
| div_drv drew 0.326 mA at tt instead of 0.393 mA (0.27 to 0.35 mA over the corners), and its output fell by 14 to 17 %, with the phases 0.18 V below VREG | Its pair's source sits about 0.35 V lower and its tail leaves saturation | A tail at half the density gave only 0.31 against 0.295 mA at ss_hot and was not kept. The chain still divides by 32 at every corner and at ss, 1.14 V, -40 C |
| With VVAR's pull-ups on their own reference, its drain held near VVAR, VVAR still moved 10.72 % of a VDD ripple at ss, 1.14 V, -40 C (11.3 % before) and push_low read 7.39 MHz/V at ss_hot (notes bench bias_ac and pushing step at ss_hot, commit ab66972, with 200 pF on the rail; push_low was 8.45 MHz/V before the change) | With 0.11 V across them the pull-ups leave saturation, and the reference's drain, 36 mV below VVAR, does not follow them there. VG2's pull-up and the ring's own VDD term are unchanged | Open. A 2 um PMOS in the reference overcorrects (-1.3 % at ss_hot, -8.0 % at the crossing, hand runs) |
| With the taps and buffers on VREG, the loop bench's transistor run at ff_cold carried the leading reference's error from 140.4 to -4.0 ps in ten cycles, and the model agreement read 32.1 % (gain_ratio 1.619; run J), against 9.1 % in run I | The run starts the ring from its operating point. The ring's start draws the rail down by about 20 mV, and vreg brings it back over tens of ns, inside the judged cycles, which raises the ring's frequency in the direction that the leading reference's correction needs | Open: the transistor run must start with the rail settled, or with the error that this drift opposes |
| supply_jitter read 4.48 and 4.85 ps at tt and ff_cold, inside 6 ps, and push_low 5.22 to 10.12 MHz/V (pushing step and loop model, run J) | The pushing benches hold B0 to B3 and RING_EN on fixed sources at the corner's supply. On the chip the controller drives them from VDD, and each bit is the gate of a bank switch, so an on switch's resistance, and the capacitance it puts across the tank, follows the supply | Open. Both rows are missed at every corner with the bits on VDD, and the figures are stated as read with the bits held |

## Gain bench

| Symptom | Cause | Fix |
|---|---|---|
| With the ICP code stepped every three cycles in one pump run, the charge of a cycle at a 150 ps skew moved by 55 fC over the three cycles of code 1 (tt) | The pump's replica loop settles for tens of ns after a code change | One pump run a code, started from its own operating point |
| The pump's first cycle after the operating point read 1.2 to 2.1 fC away from the next cycle at the same skew (tt, codes 0, 4 and 7) | The first pulse finds the pump's internal nodes as the operating point left them | A first cycle at -150 ps that is not taken |
| Pump runs with a 200 ps step read 5.5 fC at a +50 ps skew against 21.1 fC at 20 ps, and with 40 ps the effective current moved 2 to 4 % from a 10 ps run | The pulses and the replica's recovery after them need the fine step | 20 ps, within 0.7 % of the 10 ps run, as in the loop bench's pump runs |
| Ring runs read 3.25 to 4.5 ns after the start read 0.85 to 4.15 MHz above the same runs read 8 to 10 ns, by an amount that varies with VTUNE, so that segment slopes came out up to 9 % off (tt, band 8) | The start's ripple and the varactors' bias shift have not settled | Every point read from 4.75 to 6.25 ns, within 5 % on every segment |
| Three levels in one ring run, VTUNE stepped plainly or by twice the step for ln 2 times 3 ns: 3.8 ns after a plain step the frequency was still 9 MHz short, and after the larger step it took about 4 ns to come within 1 MHz (tt, band 8) | The varactor gates' 2.9 ns feed follows the channel's step as well as the channel's own 3 ns | One run from rest for each point, which also gives every point the same history |

## Detector's shortest pulse

| Symptom | Cause | Fix |
|---|---|---|
| With the kit flip-flops and the delay gate, UP and DN were 551, 771 and 399 ps wide in lock at tt, ss_hot and ff_cold (notes bench pfd, run J's cell) | The pulse is a chain of gate delays, and a gate delay moves by 1.39 and 0.72 times at ss_hot and ff_cold (four fanout-3 inverters: 184, 255 and 132 ps), so no gate-delay loop fits 200 to 250 ps at every corner | The reset runs through an rppd and MOS-capacitor ramp, and each output rises only after a blanking delay of kit inverters, so the gate delays of the loop and the delay cancel |
| A first timer with a balanced detector inverter (1.5/0.75 um) took 199 ps from the ramp's midpoint to RST at tt, and 1.36, 0.73 and 1.47 times that at ss_hot, ff_cold and ss, -40 C (hand runs) | The ramp is slow where it crosses the trip, so the detector behaves as a gate delay with a slow input | An nmos-heavy detector (0.4/2 um) that trips near the threshold, with a feedback nmos that snaps the ramp |
| With the blanking delay, UP minus DN grew 1.235 times the skew at ss_hot (1.05 at tt), so the pump's charge a cycle rose with it | UP's gate had 0.74 um series pull-downs into an inv_4, and its node had not settled when the 230 ps pulse ended, so the earlier side fell later | A 1.1/1.5 um gate for UP and a nand2_2 for UPB, sized for equal crossings: 1.025 (ss_hot) and 1.010 (tt) on the pfd alone |
| The earlier side's blanking delay was 2 ps shorter than the later side's at 40 ps of skew (ss_hot) | The timer's NAND sat on Q, and the later side's setting kicked the earlier Q through its gate while the delay's first stages switched | The timer's NAND is driven from inverters on Q's complement |
| The operating point of the loop bench's pump deck failed at tt and ss_hot (and ss, -40 C) with the new detector, every node NaN after gmin and source stepping. With the kit flip-flops it failed at ss, -40 C only | The detector's latches and its reset loop give Newton several solutions from an all-zero start | The decks that hold the detector (loop_pump, loop_settle, pfd, deadzone) start its flip-flops cleared through .ic on upq and dnq, as spur and the transistor run already did |

| With VVAR's pull-ups on their own reference, its drain held near VVAR, VVAR still moved 10.72 % of a VDD ripple at ss, 1.14 V, -40 C (11.3 % before) and push_low read 7.39 MHz/V at ss_hot (notes bench bias_ac and pushing step, this round) | With 0.11 V across them the pull-ups leave saturation, and the reference's drain, 36 mV below VVAR, does not follow them there. VG2's pull-up and the ring's own VDD term are unchanged | Open. A 2 um PMOS in the reference overcorrects (-1.3 % at ss_hot, -8.0 % at the crossing, hand runs) |
| With the taps and buffers on VREG, the loop bench's transistor run at ff_cold carried the leading reference's error from 140.4 to -4.0 ps in ten cycles, and the model agreement read 32.1 % (gain_ratio 1.619; run J), against 9.1 % in run I | The run starts the ring from its operating point. The ring's start draws the rail down by about 20 mV, and vreg brings it back over tens of ns, inside the judged cycles, which raises the ring's frequency in the direction that the leading reference's correction needs | The transistor run is a pair judged on half its difference (Loop bench, transistor pair, below) |

## Loop bench, transistor pair

| Symptom | Cause | Fix |
|---|---|---|
| A single transistor run can meet the half rule and the agreement with a loop at 0.4 of the model's gain (review of run J: 140.4 to -4.0 ps at ff_cold, gain_ratio 1.619) | The ring's start leaves a drift of a few MHz (the rail, VTUNE's 10 mV and the cores' bias) through the judged cycles, and a lead-in alone does not remove it, as R1 C1 takes about 44 cycles | Two runs, identical up to a reference phase step of +150 ps in one and -150 ps in the other after three cycles in lock, judged on half their difference. At ff_cold (loop bench, commit 4fbcd7b) the half difference fell from 149.2 to 52.3 ps with gain_ratio 0.865 and step_err_pct 6.90, while half the sum went from -16.4 to -70.8 ps |
| A reference phase step made at once at the sine's trough moved the first stepped REF_CK edge by 141.7 ps of 150, and the tenth by 149.6 ps (bias_ref, ref_buf and cml2cmos alone at tt) | The jump removes a sliver of the trough, an area of about 0.4 V times 150 ps, which the receiver's 20 ns input coupling turns into an offset | The sine's advance ramps linearly from the peak to the stepped sine's trough, centred on a falling crossing: 149.4 ps at the first edge |
| The settling run's gain_ratio read 0.849 at ss_hot (run J, and the loop bench at commit 4fbcd7b) | In part the model: the pump gives -4.24 fC a cycle at zero skew at ss_hot, so the run ends on a static error of about 11 ps (12.2 ps over its last 40 cycles), which a model that settles to zero can only follow as a slower loop | The pump's charge at zero skew (`pump_offset_fc`) is added at each reference edge in the model: 0.874 at ss_hot, 0.944 at tt and 0.882 at ff_cold from the same records (0.849, 0.964 and 0.880 without it). With the detector of about 230 ps (loop bench, commit c7ea635 at tt, be35c68 at ss_hot and ff_cold) the charge is +6.46 fC at ss_hot, and the settling run reads 0.922 there (0.968 without the charge), 0.966 at tt and 0.901 at ff_cold |
| Fitted from cycles 5, 10, 20, 30 and 40 of the same ss_hot record, with the offset, the settling run's ratio reads 0.795, 0.811, 0.800, 0.714 and 0.678 | The pump in large signal. In a 330 ns copy of the deck with a 0 V source between pump and VCTRL, the pump's charge a cycle is 0.50 to 1.05 of 394 uA times the net UP time over the first 35 cycles, ringing with a period of about nine cycles, while VCTRL overshoots to 0.776 V against a lock voltage of 0.644 V. The dump follower's node lags VCTRL by up to 134 mV and still sits 24 to 38 mV under it after 35 cycles, and the replica node leads VCTRL by up to 96 mV | Not fixed: it lies in the pump's replica amplifier and dump follower, which ring for tens of cycles after VCTRL moves. The full record meets 0.85 with the offset |
| The pair's gain_ratio read 0.865 at ff_cold, against 0.935 at tt and 0.968 at ss_hot (commit 4fbcd7b) | The same pump behaviour in small signal. VCTRL jumps about 53 mV in each 150 ps pulse at code 6 (C2 takes the pulse), and the pump's charge a cycle, from the filter's stored charge in the two runs, rings between 0.69 and 1.13 of the held pulse-mode current, a mean of about 0.89 on the half difference (about 0.94 at tt) | Met. With the detector of about 230 ps (commits c7ea635 and be35c68) the pair reads 0.928, 0.914 and 0.861 at tt, ss_hot and ff_cold, its pump share at ff_cold 0.84 to 1.02 |
| The pump measured in pulse mode on its own filter and the cores' load, VCTRL free, 12 cycles a skew (hand runs from the bench's decks) | The charge a cycle still rings after 12 cycles (52 to 75 fC at +150 ps at tt), so the last two cycles give 0.887, 0.981 and 0.903 of the held current at tt, ss_hot and ff_cold, which does not follow the pairs' 0.935, 0.968 and 0.865 | Not kept: the pump stays measured with VCTRL held |

