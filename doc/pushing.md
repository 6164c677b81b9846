# Supply pushing

A ripple on VDD reaches the output phase in two ways. It pulls the ring's frequency, through the
bias networks that feed the cores and through the drains' own tie to VDD, and it moves the delays
of the reference path, the feedback path and the phase buffers. The model bench's step `pushing`
(`elvox/pushing.py`) measures both at the corner, on the schematic, and passes them to the loop
model in `_push`: the ring's pushing in Hz/V below 3 MHz and at the supply tones of 25 and 50 MHz,
the difference of the two paths' delay sensitivities in s/V and the phase buffer's in s/V. Every figure is computed in
`elvox/measure.py`, and a run that fails or a waveform that can't be read ends the step with an
error.

## Design

The ring's supply paths are set by the core and bias_ref (Oscillator). The varactor is a floating
pair whose gate and channel are both coupled to the drains, so a ripple on the drains moves both
terminals and little of it appears across the device. What remains comes from VVAR, VG2 and the
tail feed, and from the drains' own tie to VDD. VVAR and VG2 are held by MOS capacitors of 200 and
50 pF against the charge that the gate feeds couple from the drains.

Each path's delay moves by a few hundred ps/V (`ref_ps_per_v`, `fb_ps_per_v`), nearly all of it in cml2cmos. Both paths end in that
converter, so only the difference between them reaches the detector. retime has a tail of eight
unit fingers under the clock pair of each latch (about 140 uA at 0.2 V) and 2.7 kohm loads, which
keep 0.37 V a side. The clock gates are AC-coupled through 0.1 pF and biased from a replica diode
standing on 10 kohm. The clock's common mode hangs from VDD through the divider's loads and passes
the couplers above their corner (80 MHz), but it moves only the tail node. Without the tail the
same ripple set the latch current, and the feedback path's sensitivity grew with frequency (see the
failure notes).

## Bias transfer

`benches/push_bias.sp` holds bias_ref, the four cores of vco_ring and the eight phase buffers at
the band nearest 4.0 GHz, with VTUNE held at VMID through 10 ohm. VDD carries the .ac source, and
the sweep runs from 100 kHz to 50 MHz at 20 points a decade after an operating point. The step
writes the probe list into the run folder, so the deck follows the core when its nodes change.
The varactor feeds are read from `cells/vco_core.spice`: every node that reaches a varactor gate
through an rppd resistor. The tail feed and its gates are named in `TAIL_FEED` and `TAIL_GATES`,
and the step stops with an error when the core no longer has them.

Each transfer is the node's ripple as a share of the VDD ripple, and its worst over the band is
printed. VVAR and VG2 must stay at 3 % or less. The unit diodes of the cores hang from VDD, so
their figure is the ripple across the diode (VDD less IB_VCO), which is what the mirrors copy. The
transfers that the ring model uses are taken one step further, at the nodes the feeds drive: the
varactor gates, the tail gates and VG2. Above the corner of each feed resistor with its coupling
capacitor, a gate follows the drain it is coupled to, and the drains sit on VDD through the coil's
centre tap.

## Ring

`benches/push_ring.sp` is the same circuit in a transient at 5 ps, started by an 80 fC kick into
D0P. Frequency comes from the rising zero crossings of core 0's differential drain voltage. All
runs share the start-up, and each is compared with the run without a disturbance (`push_base`)
edge by edge, so the slow settling of the bias nodes after start-up cancels.

The sensitivities are partial derivatives of the frequency. Short runs each move one variable: VDD
by 20 mV, or one bias node by a current into it (VVAR, the varactor channels, the tail feed and
VG2, the internal nodes in all four cores). VTUNE is held by the bench, so the channel nodes are
moved by a current into every channel node of the four cores and read there. Each current is sized
from two operating points (with 0.5 uA and without) to move its own node by about 20 mV, and is
kept under 50 uA. The runs are read over 3 ns that begin 4.5 ns after the ring has started, which
is when the drain swing of `push_base` first reaches 90 % of its final level. In that window each
run gives the slope of its edge shift, so its frequency change, and the change of every gate node
averaged over whole cycles. The runs are solved together, so a node that a current also moves
through a shared resistor and a node that drifts while the swing settles are both accounted for,
and every node keeps its own network. The VDD figure is then the direct effect with every gate
still: the drains on their centre taps, the bank switches on their inverted bits and the buffers'
load.

The supply step's run starts from its own operating point at VDD + 20 mV, so every node of the
ring, bias_ref and the buffers starts at its settled value for the stepped supply. Its frequency
shift against `push_base`, divided by 20 mV, is the whole pushing with every path moving together
(`push_low_mhz_per_v`), which the loop model takes below 3 MHz. It is read over 6 ns from the start
of the step window, so this one run is held 3 ns longer than the others. Runs of the same deck held
for 20 ns at tt (band 9, schematic, outside the step) show the reading's resolution. Over 6 ns
windows starting 2.5 to 9.5 ns after the ring's start it read 20.3 to 18.4 MHz/V with a 20 mV step
and 19.7 to 17.9 with 40 mV, and 19.2 and 19.2 in the step's own window. Over 3 ns windows it
spread from 17.7 to 21.5 MHz/V. The reading falls by about 0.3 MHz/V a ns as the start-up's
disturbance of the AC-coupled feeds dies away, so the step's figure may lie up to 10 % above the
settled one. A run of the ring with its bias and buffers at tt outside the model bench, every
supply stepped together, gave +19.7 MHz/V (design review, row 32).

`push_sine` puts two 10 mV tones on VDD, at 25 and 50 MHz, and its edge shift against `push_base`
from 6.5 to 42.9 ns is fitted with both tones and a quadratic background. The window holds 0.9 of
a period of 25 MHz, the lower tone and the tones' difference, plus the 0.25 ns that an edge may
fall short at either end. The frequency phasor is the shift's phasor times -f j w, and its ratio to
the supply phasor is the pushing at each tone (`push_osc_mhz_per_v`, 25 MHz first). The prediction
is the direct figure plus the sum, over the paths, of each sensitivity times the .ac transfer to
the nodes it reaches, in magnitude and phase. The same sum over the whole band gives the worst
pushing (`push_model_max_mhz_per_v`), which is printed as a check and not passed to the model.

The 25 MHz tone is the weaker reading, because over 36 ns the edge shift's slow background is not
quite quadratic and part of it falls on the lower tone. Refitting the same runs with the window
starting at 4.5, 5.5 or 6.5 ns and a background of order 1 to 3 moved the 25 MHz figure over 32.4
to 35.2 MHz/V at tt, 21.5 to 30.8 at ss_hot and 12.1 to 25.9 at ff_cold, and the 50 MHz figure
over 40.2 to 40.6, 26.8 to 29.0 and 30.3 to 32.7 (run M1 in `runs/model_cpu.md`). Between 3 and 25 MHz the model takes the largest of the step's and the
tones' figures, so an error of the lower tone reaches the supply jitter only where it is the
largest of the three.

The band nearest 4.0 GHz is found by 3 ns runs of the same deck, read from 1.5 to 2.9 ns. They
start the ring as the ring step does, by a 150 fC pulse across each tank, each core 31 ps after
the one before, so the ring runs in its 45-degree mode at nearly its full swing within 1 ns. The
search jumps from band 8 by a typical band step and walks until 4.0 GHz is bracketed. It stops
early at a band that lies within 0.3 of the local band step of 4.0 GHz, the step taken from the
nearest band already run, because a neighbour could then be nearer only if its own step were
under 0.6 of that step.

With VVAR held, the gate and channel sensitivities are nearly equal and opposite, so the
prediction is the difference of two large sums and agrees with the tones only loosely
(`pushing_agreement` in `signoff/pending`). The loop model therefore takes measured figures only:
the supply step's below 3 MHz and the tones' above (Loop model, "Supply jitter").

The ring runs keep the kick into one tank, because the sensitivities depend on the start and on
the time of the read. The tail feed's sensitivity still rises while the cores' bias settles after
start-up, and a few percent on the channel sensitivity moves the prediction by several MHz/V. With
every ring run started from the four tanks and read 2.5 ns earlier, the prediction rose from 30.8
to 47.6 MHz/V at ff_cold (schematic). Step runs of that start held for 20 ns gave 31 to 48 MHz/V
over 3 ns windows between 5.5 and 19 ns, and 38 MHz/V over 12 to 19 ns. A quiet and a tone run of
the present start held for 47 ns at tt gave 41.3 to 42.5 MHz/V for the tone from windows starting
at 10 to 26 ns, against 39.9 from 6.5 to 26.5 ns. These runs are recorded in `runs/model_cpu.md`.

## Paths and buffer

`benches/push_paths.sp` runs both paths on one supply with tones at 5 and 25 MHz. The reference path
is ref_buf then cml2cmos, driven by the 0.8 Vpp 125 MHz sine through 50 ohm and 1 pF a side. The
sine starts at its trough, because a start at a zero crossing leaves an offset on ref_buf's input
coupling that decays over more than 100 ns. A step source in series holds the input at 0 V for the
operating point. The feedback path is retime then cml2cmos. Retime's clock is a 1 GHz CML pair made
as a divider stage makes it (0.4 mA steered between two 1 kohm rppd loads to VDD, 50 ps edges), and
its data is a Q8 edge once every 8 ns, a quarter clock cycle after a clock edge. Each block has one
20 uA unit into its own diode, and each cml2cmos output carries 5 fF for a flip-flop's clock pin.
Both drives lie on an exact 8 ns grid, so each REF_CK and FB_CK rising edge's lag behind the grid is
fitted from 80 to 280 ns, one period of the lower tone. The feedback path is still settling at 60
ns. The difference of the two complex sensitivities is the figure that the supply jitter row uses.

`benches/push_buffer.sp` drives one ph_buf from a 4 GHz differential sine through 50 ohm,
centred on VDD as the drains are. Its amplitude a side is the ring's own at the corner, a quarter
of the peak-to-peak of core 0's differential drain voltage in `push_base` from 6.5 to 42.9 ns
(`buf_drive_v`). Its load is one phase's share: div_drv with div_load, rot_load and 30 fF a
side. The buffer's shift is tens of femtoseconds, so its output
edges are compared with a run without the tone. The tone is 10 mV at 50 MHz, where the buffer's
sensitivity read 2.43 ps/V against 2.13 at 25 MHz (tt, schematic, model bench before this change),
and the edges are fitted from 2 to 22 ns.

## Supply paths of the ring

Below 3 MHz every supply path of the ring moves together, and its pushing is the sum of paths of
opposite sign. The phase buffers are DC-coupled to the drains, so their own supply moves the
tanks' load, and the coil taps move the drains' common mode. With the taps fed from VDD through
58 ohm and the buffers on VDD, the supply step reads push_low_mhz_per_v of 19.33, 15.01 and
32.3 MHz/V at tt, ss_hot and ff_cold, against 5 MHz/V. The tones read 34.4 and 40.4 MHz/V at tt,
22.2 and 27.6 at ss_hot and 25.9 and 32.7 at ff_cold (25 and 50 MHz). These are run M1 of
`runs/model_cpu.md`, the model bench at each corner with bias_ref making VREFR (schematic). With
bias_ref before VREFR, the same step read 19.2 and 15.0 MHz/V at tt and ss_hot and 23.2 at
ff_cold (runs C1 and C2).

With the taps and the buffers on VREG, the same step moves VREG through vreg, because the stepped
run starts from its own operating point, and push_low is then what the rail leaves of the paths
above plus bias_ref's own share. The step has not yet been run with the rail, which reaches the
ring with the core's VREG port.

## VVAR's pull-up reference

VVAR's pull-ups take their gate from their own reference diode, whose drain is held near VVAR
(Oscillator, "Biases from bias_ref"). The table gives the pushing step at ss_hot before and after
that change, and the ring step at ss_hot after it, all from the schematic. The figures before are
from `make model CORNER=ss_hot` this round, and those after from `make deck STEP=pushing
CORNER=ss_hot` and `make deck STEP=ring CORNER=ss_hot`. Each term is the transfer times the
sensitivity, in MHz/V.

| Pushing step at ss_hot | Before | After |
|---|---|---|
| push_low_mhz_per_v | 8.45 | 7.39 |
| sens_vdd_mhz_per_v | -5.9 | -5.9 |
| VVAR: transfer_vvar_pct, sens_vvar_mhz_per_v, term | 2.12, -185.5, -3.9 | 1.69, -185.5, -3.1 |
| VG2: transfer_vg2_pct, sens_vg2_mhz_per_v, term | 4.5, -37.4, -1.7 | 4.19, -37.3, -1.6 |
| Tail: transfer_tail_pct, sens_tail_mhz_per_v, term | 4.69, 18.3, 0.9 | 4.69, 19.4, 0.9 |
| CPU seconds of the step | | 530 |

| Ring step at ss_hot, after | Value | Limit |
|---|---|---|
| cover_lo_ghz, cover_hi_ghz | 3.621, 4.353 | 3.90 or less, 4.10 or more |
| overlap_frac, least | 0.582 | 0.20 or more |
| core_vmax_v | 1.367 | 1.6 |
| kvco_mhz_per_v at the reaching bands | 221.5, 177.1 | |
| ring_swing_min_v | 0.232 | |
| CPU seconds of the step | 497 | |

Coverage, overlap and core voltage moved by 0.013 or less and Kvco by 2.3 MHz/V or less against
the ring step before the change (Oscillator, "Ring step").
push_low still misses 5 MHz/V, because the ring's own VDD term and VG2's transfer are unchanged.
The pushing step was not rerun at tt, ff_cold or the crossings, and the ring step was not rerun at
tt or ff_cold.

## The core's own supply connections

With the taps and the buffers on VREG, the supply step at ss_hot reads push_low_mhz_per_v of 8.45
MHz/V and sens_vdd_mhz_per_v of -5.9 MHz/V (`make model CORNER=ss_hot`, schematic). Of the core's
connections to VDD, only the bank's reach sens_vdd. The mirror (XMbias, XMmirror) reaches the
ring through the tail feed, which the step holds and reports as the tail's transfer, and the enable
switches carry nothing while EN is high. The bank has two paths. The bits drive the switch gates at
VDD, so the ripple moves an on switch's resistance, and the inverters hold an off switch's nodes at
0.55 of VDD, so the ripple moves its junctions. An .ac at 4 GHz of one core's bank at ss_hot puts
the first at +3.4 (band 8) to +3.6 fF/V (band 7) and the second at -0.65 to -0.86 fF/V, across the
tank. One band step there is 12.2 fF and about 45 MHz, so 1 fF/V is about 3.7 MHz/V, and the two
paths come to about -13 and +3 MHz/V.

Two changes were run, each with a VREG port on vco_core that vco_ring passes to its cores. Neither
was kept, and the core is as before.

| Change | push_low | sens_vdd | VVAR (transfer, sens) | VG2 | Tail | Ring step |
|---|---|---|---|---|---|---|
| None (`make model`, ss_hot) | 8.45 | -5.9 | 2.12 %, -185.5 | 4.5 %, -37.4 | 4.69 %, +18.3 | |
| Inverters and a second inverter for each switch gate on VREG | 19.38 | -23.9 | 2.12 %, -205.8 | 4.5 %, -8.7 | 4.69 %, +179 | ss_hot stopped: band 3 is not below band 2 at 0.588 V |
| Inverters on VREG, gates on the bits | 11.25 | -8.6 | 2.12 %, -185.6 | 4.5 %, -37.2 | 4.69 %, +17.3 | ff_cold: cover 3.809 to 4.501 GHz, least overlap 0.58, core_vmax 1.425 V, least swing 0.42 V |

Sensitivities are in MHz/V, each from `make deck STEP=pushing CORNER=ss_hot` and `make deck
STEP=ring CORNER=...` on the schematic. With the gates at 0.85 V the on switches lose the tank's Q
(the bank's loss at band 8 rose from 0.34 to 0.57 mS across the tank in the same .ac), the tail
sensitivity grew tenfold and the band order broke. With the gates kept on the bits, sens_vdd moved
by -2.7 MHz/V, the off path's share, and push_low rose, because that path offsets the gate path.
At ff_cold the off switches' nodes then rested near 0.41 V and swung from 0 to 0.83 V with at most
14 mV of gate-source voltage (band 3 chain). The gate path is the one to cut, and it needs a gate
level that neither follows VDD nor gives up the switches' drive.

## Figures

Every figure is printed by the model bench at the corner (`make model CORNER=...` or
`make deck STEP=pushing CORNER=...`, schematic). The supply jitter that the loop model makes of
them is the row supply_jitter in `runs/table.md` and `runs/values.csv`.

| Figure | Meaning | Limit |
|---|---|---|
| push_band, push_vtune_v | Band and VTUNE of every ring run | |
| transfer_vvar_pct, transfer_vg2_pct | Worst transfer from VDD, 100 kHz to 50 MHz | 3 % |
| transfer_vmid_pct, transfer_tail_pct, transfer_ib_vco_pct | The same for VMID, the tail feed and the ripple across the cores' unit diode | |
| sens_vdd_mhz_per_v, sens_vvar_mhz_per_v, sens_channel_mhz_per_v, sens_vg2_mhz_per_v, sens_tail_mhz_per_v | Partial derivatives of the ring's frequency | |
| push_low_mhz_per_v | Ring pushing of a 20 mV supply step, every path moving together, by magnitude | 5 MHz/V |
| push_osc_mhz_per_v | Ring pushing from the 25 and 50 MHz supply tones | |
| push_predict_mhz_per_v | The sum of sensitivity times transfer at each tone | |
| push_agree_pct | Magnitude of prediction less measurement, in percent of the measurement | 20 % |
| push_model_max_mhz_per_v | Worst of the prediction over the band | |
| ref_ps_per_v, fb_ps_per_v | Each path's delay sensitivity, one a tone | |
| path_diff_ps_per_v | Magnitude of the reference path's sensitivity less the feedback path's, one a tone | 30 ps/V |
| buf_drive_v | The ring's swing a side that drives the buffer | |
| buf_ps_per_v | Phase buffer delay sensitivity at 50 MHz | 25 ps/V |

The loop model takes from `_push` (`measure.loop_pushing`) push_low_mhz_per_v, the two
push_osc_mhz_per_v with their tones, the larger path_diff_ps_per_v and buf_ps_per_v, each by
magnitude.

The ring's pushing below 3 MHz misses 5 MHz/V at every corner and sets the supply jitter row,
which is missed (supply_jitter in `signoff/pending`) until the taps and buffers are on VREG. At
the tones, what is left comes from three terms of similar size: the difference of the gate and
channel sensitivities, the tail feed and the drains' own tie to VDD. VG2 misses 3 % at
ss_hot, where about 0.23 V is left across its pull-up (bias_supply_rejection in
`signoff/pending`). The paths' difference meets 30 ps/V at the three corners and is above it at
two crossings (path_diff_crossings in `signoff/pending`, `runs/crossings.md`).

bias_ref's own transfer to VVAR and VG2 with the ring at rest as load, including the slow and
cold crossing, is the notes bench bias_ac (Oscillator, "Biases from bias_ref"), and bias_ref's
start-up after a supply ramp or an EN edge is the notes bench bias_start (Reference path,
detector, pump, filter and bias, "Start-up").
