# First divider and rotation detector in the upper mode

These runs show what the first div2_cml and rot_det do when the ring runs in its upper mode, the
135-degree mode near twice the frequency, in which core j+1 lags core j by 135 degrees (8.0 to
9.1 GHz, the C2 sweep and the oscillator note). The ring check in the logic relies on the answer.

## Run

The deck is `benches/rot_det.sp`, filled and measured by the upper_mode step of `elvox/rot_det.py`:

    make deck STEP=upper_mode CORNER=tt

It drives eight synthetic phases, PHk lagging PH0 by k times the ring's lag a phase, each a sine
through 400 ohm with 30 fF a side, as ph_buf's output. Their source is 0.2 V a side around 1.0 V, which
the loads bring to 0.12 to 0.13 V a side at PH0 at 8 to 9 GHz. The phases carry rot_det, its seven
rot_load and six rot_dload copies and the eight div_drv (seven into div_load) as in elvox_pll. PH0's
div_drv drives the first div2_cml, which is loaded by the second div2_cml, cml2cmos, div8_tspc, retime
and the FB_CK converter. RING_EN drives rot_det's reset through 100 ohm with 50 ps edges, and the bias
units come from ideal 20 uA sinks. No kick is applied.

Each run lasts 30 ns. The ring runs in the lower mode at 4.0 GHz (+45 degrees) from 1 to 6 ns, stops,
RING_EN is low from 7 to 8 ns, and the upper mode runs from 8.5 ns to the end at one frequency. ROT is
read as a logic level over 26 to 30 ns, and the first divider's output is compared with PH0 over 18 to
30 ns: every output cycle holding the same number of PH0 cycles means a divided or locked output, else
it runs free. Q4 is an eighth of the first divider's output, given as its count over 64 reference
cycles, which is what the ring check counts.

| Setting | Value |
|---|---|
| Corner | tt from the signoff header |
| Netlist | Schematic, cells of this tree with rot_det's reset and its offset on the second comparator |
| Transient | 30 ns, step 1/40 of the upper frequency, 105 to 135 s of CPU a run on one thread |

## Result

| Upper mode (GHz) | ROT before, lower mode | ROT in the upper mode | First divider | Its output (GHz) | Q4 count in 64 cycles |
|---|---|---|---|---|---|
| 8.0 | 1 | 0 | runs free | 2.326 | 148.9 |
| 8.6 | 1 | 0 | runs free, one output cycle in about eight holding three PH0 cycles instead of four | 2.216 | 141.8 |
| 9.1 | 1 | 0 | locked to a quarter of the input | 2.275 | 145.6 |

The first divider never divides the upper mode by two. At 8.0 and 8.6 GHz it runs free, near its own
frequency with no clock (2.181 GHz with PH0 stopped in the rot_det bench at tt). At 9.1 GHz its
output is locked to a quarter of the input, and Q4 would then follow BAND as the upper mode tunes. Every
count, 141.8 to 148.9, lies inside the old ring check's 96 to 160, so one count window would have let
each of these starts through.

rot_det read ROT low in the upper mode at every frequency after the reset. Its latches still follow the
phases in part there (the master swings 0.05 to 0.09 V and the slave sits 0.035 to 0.07 V on the side
of a low PH1), and with the 135-degree lag PH1 is low and PH2 high at PH0's rising edge, which reads as
a wrong rotation. A latch that lost its clock altogether would also read low, because the second
comparator reads a balanced sample as a high PH2.

## What the logic does with it

The ring check now counts Q4 at codes 15 and 0 and needs 10 counts more at code 0, so a first divider
running free fails on the count, and ROT must stay high through both windows, so the quarter-locked
start fails on ROT. The logic bench covers both with the ring_faults case. The phases' swing in the
upper mode was not taken from a ring run: a ring held in the upper mode with its own phase buffers was
not simulated, and the divider was not run at ss_hot or ff_cold in the upper mode.
