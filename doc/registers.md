# Controller

The controller (`rtl/elvox_ctrl.sv`, module `elvox_ctrl`) starts the ring, picks the band, calibrates the
loop gain, detects lock and loss of lock, and runs the phase and frequency monitors. It is clocked by
REF_CK and reset asynchronously by RSTB (active low). Every output is a flip-flop, so every output is
known from the moment RSTB falls. FB_CK and Q4 are counted by six-bit counters clocked by their own
falling edges, and the counts cross into the REF_CK domain in Gray code. Falling edges are used because
in lock the rising edges of FB_CK and Q4 land on those of REF_CK. ROT and COMP are taken through two
flip-flops each, and the two flip-flops of ROT are cleared while RING_EN is low.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| REF_CK | in | 1 | 125 MHz reference, clocks all control logic |
| RSTB | in | 1 | Asynchronous reset, active low |
| FB_CK | in | 1 | Divided feedback clock (125 MHz in lock) |
| Q4 | in | 1 | Divide-by-16 output of the divider (250 MHz in lock), used for the band and gain counts |
| ROT | in | 1 | High when the ring runs at +45 degrees a core. rot_det is reset by RING_EN, so ROT is low while the ring is off and stays low when PH0 does not run |
| COMP | in | 1 | Monitor comparator, high when the averaged XOR level is above the DAC |
| ADDR | in | 5 | Register address |
| WDATA | in | 8 | Write data, taken on the rising edge of REF_CK while WE is high |
| WE | in | 1 | Write enable |
| RDATA | out | 8 | The register at ADDR, one REF_CK cycle after ADDR is applied |
| BAND | out | 4 | Capacitor bank code, 15 is the largest capacitance (lowest frequency) |
| ICP | out | 3 | Pump current code, 45 uA x (6 + ICP) |
| HOLD | out | 1 | Pump holds VCTRL at the level HOLD_SEL selects |
| HOLD_SEL | out | 2 | 00 VMID, 01 VMIDL, 1x VMIDH |
| RING_EN | out | 1 | Ring enable |
| DIV_RSTB | out | 1 | Divider reset, active low |
| MSEL | out | 4 | Monitor pair select (below) |
| DAC | out | 8 | Monitor DAC code |
| MON_EN | out | 1 | Monitor power, high only while the monitor search runs |
| LOCK | out | 1 | Locked |
| BAND_FAIL, GAIN_FAIL, ROT_FAIL | out | 1 each | Failure flags, cleared by the next START |
| LOSS | out | 1 | Sticky loss of lock, cleared by CLEAR_LOSS |

## Sequence

After reset the sequencer waits in IDLE with HOLD asserted, BAND at 15, ICP at 4 and the ring off.
Writing START runs the whole sequence below. Every wait is a fixed number of cycles except the wait for
lock, which times out, so the sequencer always reaches LOCKED or FAILED. In FAILED, HOLD stays
asserted with VCTRL at VMID, BAND and ICP keep their last codes, and one flag says why.

| Code | State | Outputs | Length in REF_CK cycles | Next |
|---|---|---|---|---|
| 0 | IDLE | HOLD, BAND 15, ring off | until START | BIAS |
| 1 | BIAS | HOLD, BAND 15, ring off, divider in reset | 2560 | RING_START |
| 2 | RING_START | RING_EN high | 40 | RING_DIVIDER |
| 3 | RING_DIVIDER | DIV_RSTB high | 8 | RING_CHECK |
| 4 | RING_CHECK | BAND 15, Q4 counted, ROT watched | 64 | RING_TUNE, RING_OFF, or FAILED on the third try |
| 14 | RING_TUNE | BAND 0, Q4 counted, ROT watched | 16 + 64 | SEARCH (FINAL with a band override), RING_OFF, or FAILED on the third try |
| 5 | RING_OFF | RING_EN and DIV_RSTB low, BAND 15 | 16 | RING_START |
| 6 | SEARCH | VCTRL at VMID, trial codes | 4 x (16 + 128) | FINAL |
| 7 | FINAL | VCTRL at VMID | 16 + 1024 a code, one code or more | CALIBRATE (CLOSE with an ICP override), or FAILED |
| 8 | CALIBRATE | VCTRL at two hold levels | 2 x (1024 + 8192) | GAIN |
| 9 | GAIN | | 9 | CLOSE, or FAILED |
| 10 | CLOSE | HOLD low, loop closed | windows of 64, at most 128 windows | LOCKED, or FAILED |
| 11 | LOCKED | LOCK high | until loss of lock | BIAS with re-search enabled, otherwise LOST |
| 12 | LOST | loop closed, LOCK low | until START | BIAS |
| 13 | FAILED | HOLD, VCTRL at VMID | until START | BIAS |

The ring check counts Q4 over 64 cycles at code 15, the lowest frequency, and again at code 0, the
highest, after 16 cycles to settle. It passes when ROT is high on every cycle of both windows, both
counts lie between 96 and 160 (3.0 to 5.0 GHz at the ring), and the count at code 0 exceeds the one at
code 15 by 10 or more. The two codes lie about 640 MHz apart at VMID, 20 counts in a window, so a ring
that tunes must show at least half the expected step in the right direction. The step is what tells a
running ring from the first divider running free, which reads 127 to 147 counts with no clock or with
the doubled mode at its input and ignores BAND. A reversed ring, a dead one or one in the
doubled-frequency mode is stopped for 16 cycles and started again. After three tries ROT_FAIL is set.

The doubled mode can also pull the first divider onto a quarter of its frequency, and Q4 then follows
BAND at the intended count. Only ROT tells that start apart. rot_det is reset while RING_EN is low, and
a first sample at balance reads as a high PH1, so ROT stays low when PH0 stops or runs too fast to be
sampled, and a restart never sees the ROT of the run before.

The band search is binary over BAND[3:0] with VCTRL held at VMID. Each trial sets the next bit, waits
16 cycles and counts Q4 over 128 cycles against 256, the count at 4.0 GHz. A count below 256 clears
the bit again, since higher codes are slower. The result is then counted over 1024 cycles against 2048
(1.95 MHz a count) together with its neighbour on the other side of 4.0 GHz, and the nearer of the two
is kept. When the neighbour turns out to lie on the same side, the comparison moves on by one code. At
an end code with no neighbour left, BAND_FAIL is set when the count misses 2048 by more than REACH
counts (24 after reset, 47 MHz), so that no code reaches 4.0 GHz within the fine range.

The loop gain is calibrated before the loop first closes. The 1024-cycle count of the chosen band at
VMID gives the side of VMID on which the lock point lies. VCTRL is held at VMIDL and then VMID when the
band is fast at VMID, and at VMID and then VMIDH otherwise. Each level settles for 1024 cycles (8.2 us,
for C1 through R1, which take up to 6.3 us at ss, 1.14 V and -40 C, notes bench hold) and is counted over 8192 cycles.
The chord below VMID spans about 1.3 times the one above it, as the hold levels' rppd lengths set, so
its count difference is scaled by 49/64. The difference, so scaled to the upper chord's span, is kept
as S in SLOPE, and GAIN picks the ICP code for which (6 + ICP) x S is nearest TARGET. When even the
nearest code misses TARGET by more than S / 2, ICP is left at that end code, GAIN_FAIL is set and the
loop still closes, because it is stable at either end code with its bandwidth off the window. A
difference of zero or less sets ICP to 7 and GAIN_FAIL and stops in FAILED, as the band then does not
tune.

A chord of 210 MHz/V over the 0.10 V between VMID and VMIDH is 21 MHz at the ring, or 1.31 MHz at Q4,
so 8192 reference cycles (65.5 us) give a difference of 21 MHz x 8192 / (16 x 125 MHz) = 86.0 counts,
and 10 pump units (code 4) on that chord make 860. The loop's bandwidth follows the product of the
pump units and Kvco at the lock point. The reset value of TARGET is 820 (0x0334), which keeps the
calibrated bandwidth of every reaching band inside the 2.5 to 4 MHz window at the three corners (rows
bandwidth and peaking in `runs/table.md`, gain bench after the logic's calibration). A code step changes the
loop gain by 1/(6 + ICP), from 17 % at code 0 to 8 % at code 6, and S is good to about two counts in
86.

At ff_cold band 11 needs more than code 7 gives, so GAIN_FAIL is set there with the bandwidth still
inside the window (2.798 MHz with 1.79 dB of peaking in run L's gain bench). GAIN_FAIL with LOCK
means that the calibration ended at an end code, not that the loop is off its window.

## Lock and loss of lock

With the loop closed, FB_CK is counted over windows of 64 reference cycles. LOCK is asserted after four
windows in a row that count exactly 64. Without that within 128 windows (65.5 us) the sequencer stops in
FAILED with LOCK_FAIL set in STATUS.

A running count of FB_CK edges less reference cycles is kept at all times and never cleared. Its value
is taken when LOCK rises, and loss of lock is flagged when the count moves by two from that value. A
window count would miss a frequency error below 1/64, which the running count catches after at most
twice the inverse of the error in cycles (200 cycles for 1 %). Loss of lock is detected only in LOCKED,
so the band search and the calibration never raise it. On loss, LOCK falls, LOSS is set and stays set,
and the loss counter in EVENTS counts up. With RESEARCH_EN set, the sequencer goes back to BIAS and
repeats the whole sequence once for the event, counting a re-search in EVENTS. Otherwise it stays in
LOST with the loop closed.

## Monitor

Writing MON_START raises MON_EN and measures ten selections in the order zero, ninety, pairs 0 to 7.
Each selection settles for 32 cycles (64 for the first) and is then searched with eight binary trials
of the DAC from the MSB, six cycles a trial, a bit being kept when COMP is high. The search takes about
800 cycles, after which MON_EN falls, MSEL and DAC return to 0 and MON_DONE is set.

| MSEL | Inputs of the XOR |
|---|---|
| 0 to 7 | PHk and PH(k+1), for k = MSEL |
| 8 | PH0 on both inputs (zero) |
| 9 | PH0 and PH2 (ninety degrees) |

MON_DEVk reads 8 x code(k) less the sum of the eight pair codes, in eighths of a code, as a signed
byte that saturates at -128 and 127. The deviation of spacing k in degrees is
MON_DEVk / 8 x 90 / (MON_NINETY - MON_ZERO). Subtracting the mean removes the comparator's offset, and
scaling by the zero and ninety codes removes the XOR's gain.

## Frequency monitor

Writing FMON_START counts FB_CK over 64 x FMON_LENGTH reference cycles (a length of 0 counts 16384
cycles). FMON_DONE is set at the end, and FMON holds the count, which is 64 x FMON_LENGTH in lock.

## Registers

Control registers can be read back. Bits marked as pulses act on the write and read as 0. Every write
to CONTROL also sets RESEARCH_EN, BAND_OVR and ICP_OVR, so a pulse is written together with the bits
that should stay set.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0x00 | 0 START (pulse), 1 RESEARCH_EN, 2 MON_START (pulse), 3 FMON_START (pulse), 4 BAND_OVR, 5 ICP_OVR, 6 CLEAR_LOSS (pulse) |
| 0x01 | OVERRIDE | RW | 0x4F | 3:0 band used with BAND_OVR, 6:4 ICP used with ICP_OVR |
| 0x02 | TARGET_LOW | RW | 0x34 | Calibration target, bits 7:0 |
| 0x03 | TARGET_HIGH | RW | 0x03 | Calibration target, bits 15:8 |
| 0x04 | REACH | RW | 0x18 | Largest miss of 2048 at an end band before BAND_FAIL |
| 0x05 | FMON_LENGTH | RW | 0x10 | Frequency monitor window in units of 64 cycles |
| 0x06 | STATUS | R | 0x00 | 0 LOCK, 1 LOSS, 2 BAND_FAIL, 3 GAIN_FAIL, 4 ROT_FAIL, 5 LOCK_FAIL, 6 MON_DONE, 7 FMON_DONE |
| 0x07 | STATE | R | 0x00 | 3:0 state code, 5:4 ring tries, 6 monitor busy, 7 frequency monitor busy |
| 0x08 | RESULT | R | 0x4F | 3:0 BAND, 6:4 ICP |
| 0x09, 0x0A | COUNT | R | 0 | Q4 count of the chosen band at VMID over 1024 cycles |
| 0x0B, 0x0C | SLOPE | R | 0 | Calibration count difference S over 8192 cycles |
| 0x0D | EVENTS | R | 0x00 | 3:0 loss events, 7:4 re-searches, both saturating and cleared by START |
| 0x0E, 0x0F | FMON | R | 0 | Frequency monitor count |
| 0x10 | MON_ZERO | R | 0x00 | DAC code of the zero selection |
| 0x11 | MON_NINETY | R | 0x00 | DAC code of the ninety-degree selection |
| 0x12 to 0x19 | MON_DEV0 to MON_DEV7 | R | 0x00 | Deviation of pair k from the mean, eighths of a code |
| 0x1A | LOCK_COUNT | R | 0x00 | FB_CK count of the last 64-cycle lock window |
| 0x1B | MON_INDEX | RW | 0x00 | 2:0 pair whose code MON_CODE shows |
| 0x1C | MON_CODE | R | 0x00 | DAC code of pair MON_INDEX |
| 0x1D to 0x1F | | R | 0x00 | Unused |

Two-byte values are little-endian, the low byte at the lower address. Overrides take effect at the next
START: BAND_OVR skips the binary search and measures only the given band, and ICP_OVR skips the
calibration.

## Verification

The testbench in `tb/` runs the controller in Icarus through cocotb, closed around the loop model's plant
(`elvox.model.Plant`), with the tuning curves and case settings typed into `tests/cases/logic_cases.toml`.
The plant has the design's filter (R1 4.67 kohm, C1 75 pF, C2 1.75 pF, R3 2.0 kohm, C3 0.1 pF), the
hold levels as built at tt (VMIDL 0.420, VMID 0.55, VMIDH 0.651 V), the varactor channels of the loop
bench's tuning run at tt (C_fast 0.024 pF, R_ch 2.471 kohm, C_ch 1.271 pF) and 450 uA at ICP code 4.
`python3 -m tb.run logic` runs every case and the reset test and prints `failures`, `cases` and
`reset_unknown`, with `target_sweep_bw_mhz` for each start and `target_sweep_misses`. A start whose
bandwidth falls outside 2.5 to 4 MHz is printed as a listed miss and not counted in `failures`. The
bandwidth is computed by `elvox.model.closed_loop` from the plant's values, the slope of the tuning
curve at the lock point and the pump current of the chosen code, never from the controller's TARGET or
chord scaling. The cases are listed below.

| Case | Checks |
|---|---|
| cold_start_to_lock | Outputs after reset, the state sequence, band, VTUNE at lock, registers after lock, the slope against the chord of the curve between the hold levels |
| target_sweep | 4.0 GHz moved across a band step in tenths, at Kvco 0.88 and 1.12 times nominal: band, VTUNE at lock within 0.30 to 0.80 V and 0.7 step of VMID, lock points on both sides of VMID, and the closed-loop bandwidth of the loop model at the lock point with the chosen ICP (known answer, 2.5 to 4 MHz, a miss is listed) |
| no_band_reaches | All bands below, then all above 4.0 GHz: BAND_FAIL at the nearest end code, HOLD, no calibration |
| calibration_fails | A chord far too flat and far too steep: GAIN_FAIL with ICP at 7 and 0 |
| drift_after_lock | A band that drifts after lock, over 32 us, until its top is 1 % under 4.0 GHz: one loss event, exactly one re-search, none during calibration, lock regained on another band |
| loss_without_research | The same drift with RESEARCH_EN clear: LOST with the loop closed, one loss event, no re-search |
| lock_timeout | A forced band that can't reach 4.0 GHz with the loop closed: FAILED with LOCK_FAIL and HOLD |
| wrong_rotation_at_start | A reversed start, a doubled-mode start at twice the count, three reversed starts (ROT_FAIL) |
| ring_faults | A dead ring and the doubled mode with the first divider running free (Q4 at a count that ignores BAND, ROT held high), and the doubled mode with the divider locked to a quarter (Q4 following BAND at the intended count) after a good lock: each caught by the ring check, ROT_FAIL with HOLD |
| register_block | Reset values, read and write patterns, read-only registers, overrides |
| monitor_search | Codes and deviations against known skews of 3 to 6 degrees both ways |
| frequency_monitor | Counts in lock and held at VMID on a band away from 4.0 GHz |

`elvox/logic.py` runs the same controller for the loop model: `calibrate` with the band forced through
BAND_OVR, and `cold_start` for the whole sequence, with the time spent in each part (bias wait, ring
check, search, final comparison, calibration and closing), which the model bench prints as
`lock_bias_us`, `lock_ring_us`, `lock_search_us`, `lock_final_us`, `lock_cal_us` and `lock_close_us`.
