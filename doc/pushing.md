# Supply pushing

A ripple on VDD reaches the output phase in two ways. It pulls the ring's frequency, through the
bias networks that feed the cores and through the drains' own tie to VDD, and it moves the delays
of the reference path, the feedback path and the phase buffers. The model bench's step `pushing`
(`elvox/pushing.py`) measures both at the corner, on the schematic, and passes three numbers to
the loop model in `_push`: the ring's pushing in Hz/V, the difference of the two paths' delay
sensitivities in s/V and the phase buffer's in s/V. Every figure is computed in
`elvox/measure.py`, and a run that fails or a waveform that can't be read ends the step with an
error.

## Bias transfer

`benches/push_bias.sp` holds bias_ref, the four cores of vco_ring and the eight phase buffers at
the band nearest 4.0 GHz, with VTUNE held at VMID through 10 ohm. VDD carries the .ac source, and
the sweep runs from 100 kHz to 50 MHz at 20 points a decade after an operating point. The step
writes the probe list into the run folder, so the deck follows the core when its nodes change.
The varactor feeds are read from `cells/vco_core.spice`: every node that reaches a varactor gate
through an rppd resistor. The tail feed and its gates are named in `TAIL_FEED` and `TAIL_GATES`,
and the step stops with an error when the core no longer has them.

Each transfer is the node's ripple as a share of the VDD ripple, and its worst over the band is
printed. VVAR and VG2 must stay at 3 % or less. The unit diodes of the cores hang from
VDD, so their figure is the ripple across the diode (VDD less IB_VCO), which is what the mirrors
copy. The transfers that the ring model uses are taken one step further, at the nodes the feeds
drive: the varactor gates, the tail gates and VG2. Above the corner of each feed resistor with
its coupling capacitor, a gate follows the drain it is coupled to, and the drains sit on VDD
through the coil's centre tap.

## Ring

`benches/push_ring.sp` is the same circuit in a transient at 5 ps, started by an 80 fC kick into
D0P. Frequency comes from the rising zero crossings of core 0's differential drain voltage. All
runs share the start-up, and each is compared with the run without a disturbance (`push_base`)
edge by edge, so the slow settling of the bias nodes after start-up cancels.

The sensitivities are partial derivatives of the frequency. Six short runs each move one
variable: VDD by 20 mV, or one bias node by a current into it (VVAR, each string node, the tail
feed and VG2, the internal nodes in all four cores). Each current is sized from two operating
points (with 0.5 uA and without) to move its own node by about 20 mV, and is kept under 50 uA.
The runs are read over 3 ns that begin 4.5 ns after the ring has started, which is when the drain
swing of `push_base` first reaches 90 % of its final level. In
that window each run gives the slope of its edge shift, so its frequency change, and the change
of every gate node averaged over whole cycles. The six runs are solved together, so a node that a
current also moves through a shared resistor (the string hangs from VVAR) and a node that drifts
while the swing settles are both accounted for, and every node keeps its own network. The VDD
figure is then the direct effect with every gate still: the drains on their centre taps, the
bank switches on their inverted bits and the buffers' load.

`push_sine` puts two 10 mV tones on VDD at 25 and 50 MHz, and its edge shift against `push_base`
from 6.5 to 42.9 ns is fitted with both tones and a quadratic background. The frequency phasor is
the shift's phasor times -f j w, and its ratio to the supply phasor is the pushing at that tone.
The prediction is the direct figure plus the sum, over the paths, of each sensitivity times the
.ac transfer to the nodes it reaches, in magnitude and phase. The same sum over the whole band
gives the worst pushing, which goes to the loop model unless a tone measured more. The tones sit
at the top of the band because a period of the lower one has to fit in the run, and the ring costs
about 3 s of CPU for each simulated ns.

## Paths and buffer

`benches/push_paths.sp` runs both paths on one supply with tones at 5 and 25 MHz. The reference
path is ref_buf then cml2cmos, driven by the 0.8 Vpp 125 MHz sine through 50 ohm and 1 pF a side.
The feedback path is retime then cml2cmos. Retime's clock is a 1 GHz CML pair made as a divider
stage makes it (0.4 mA steered between two 1 kohm rppd loads to VDD, 50 ps edges), and its data
is a Q8 edge once every 8 ns, a quarter clock cycle after a clock edge. Each block has one 20 uA
unit into its own diode, and each cml2cmos output carries 5 fF for a flip-flop's clock pin. Both
drives lie on an exact 8 ns grid, so each REF_CK and FB_CK rising edge's lag behind the grid is
fitted from 120 to 320 ns, after ref_buf's input coupling has settled. The difference of the two
complex sensitivities is the figure that the supply jitter row uses.

`benches/push_buffer.sp` drives one ph_buf from a 4 GHz differential sine of 0.35 V a side,
centred on VDD as the drains are, through 50 ohm. Its load is one phase's share: div_drv with
div_load, rot_load and 30 fF a side. The buffer's shift is tens of femtoseconds, so its output
edges are compared with a run without tones.

## Figures

| Figure | Meaning | Limit |
|---|---|---|
| push_band, push_vtune_v | Band and VTUNE of every ring run | |
| transfer_vvar_pct, transfer_string_pct, transfer_vg2_pct | Worst transfer from VDD, 100 kHz to 50 MHz, one a string node | 3 % |
| transfer_vmid_pct, transfer_tail_pct, transfer_ib_vco_pct | The same for VMID, the tail feed and the ripple across the cores' unit diode | |
| sens_vdd_mhz_per_v, sens_vvar_mhz_per_v, sens_string_mhz_per_v, sens_vg2_mhz_per_v, sens_tail_mhz_per_v | Partial derivatives of the ring's frequency | |
| push_osc_mhz_per_v | Ring pushing from the supply tones, one a tone | 8 MHz/V |
| push_predict_mhz_per_v | The sum of sensitivity times transfer at each tone | |
| push_agree_pct | Magnitude of prediction less measurement, in percent of the measurement | 20 % |
| push_model_max_mhz_per_v | Worst of the prediction over the band | |
| ref_ps_per_v, fb_ps_per_v | Each path's delay sensitivity, one a tone | |
| path_diff_ps_per_v | Magnitude of the reference path's sensitivity less the feedback path's, one a tone | 30 ps/V |
| buf_ps_per_v | Phase buffer delay sensitivity, one a tone | 25 ps/V |

The loop model takes three numbers from `_push` (`measure.loop_pushing`): the largest of
push_model_max_mhz_per_v and the tones' push_osc_mhz_per_v, the larger path_diff_ps_per_v and the
larger buf_ps_per_v, each by magnitude.

## Results

Every figure below comes from the schematic, in the model bench's step `pushing` at the corner
(decks push_bias, push_ring, push_paths and push_buffer), with the three-section varactor that
preceded the floating pair. The path rows were taken with the earlier retime, whose clock devices had no tail. The
paths' figures with the present cells are in the sections "Floating-pair varactor" and "Path delays (second attempt)".

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| push_band, push_vtune_v | 8, 0.550 V | 8, 0.602 V | 10, 0.511 V |
| transfer_vvar_pct | 17.6 | 18.5 | 17.1 |
| transfer_string_pct (0.87, 0.71 of VVAR) | 24.2, 25.0 | 24.4, 25.0 | 23.9, 24.8 |
| transfer_vg2_pct | 14.2 | 14.5 | 14.3 |
| transfer_vmid_pct | 12.9 | 27.9 | 14.0 |
| transfer_tail_pct | 2.4 | 6.3 | 2.4 |
| transfer_ib_vco_pct | 7.4 | 17.2 | 7.8 |
| sens_vdd_mhz_per_v | 10.1 | -8.0 | 14.1 |
| sens_vvar_mhz_per_v | -149.3 | -94.4 | -155.2 |
| sens_string_mhz_per_v | -41.2, -1.5 | -9.5, -0.3 | -60.0, -10.5 |
| sens_vg2_mhz_per_v | -3.0 | 12.9 | -10.2 |
| sens_tail_mhz_per_v | 446 | 364 | 466 |
| push_osc_mhz_per_v (25, 50 MHz) | 111.8, 123.6 | 46.2, 58.1 | 143.6, 157.3 |
| push_predict_mhz_per_v | 123.3, 131.4 | 78.1, 78.6 | 134.0, 148.8 |
| push_agree_pct | 11.5, 8.9 | 69.3, 36.2 | 12.2, 5.4 |
| push_model_max_mhz_per_v | 131.4 | 78.7 | 148.8 |
| ref_ps_per_v (5, 25 MHz) | 313, 318 | 423, 433 | 228, 229 |
| fb_ps_per_v | 328, 423 | 453, 600 | 237, 353 |
| path_diff_ps_per_v | 40, 172 | 67, 247 | 40, 194 |
| buf_ps_per_v (25, 50 MHz) | 2.1, 2.4 | 2.6, 2.9 | 1.8, 2.1 |
| CPU, s | 788 | 762 | 810 |

The ring pushes 50 to 160 MHz/V against 8 MHz/V. Nearly all of it comes through the varactor
gates. Each gate sits between a 280 fF or 175 fF coupling capacitor to its drain and a 50 kohm
feed, so above about 2 MHz it follows the drain, which follows VDD, and the .ac puts 65 to 85 % of
the ripple on the gates at 25 to 50 MHz. The same gates push the ripple back through their feed
resistors into VVAR and the string, which is why VVAR moves by 18 % here against a few percent on
bias_ref alone. The tail feed adds 10 to 20 MHz/V and VG2 about 2 MHz/V.

The prediction agrees with the tones within 12 % at tt and ff_cold but overstates them by 36 to 69 % at
ss_hot. The gates' ripple in the tone run itself matches the .ac within a few percent at both
corners, so the gap lies in the sensitivities. At ss_hot the frequency's response to the top
varactor's bias keeps growing through the window as the swing settles, and the tones at 25 and 50
MHz do not see the slow part of it. The worst over the band therefore errs high at ss_hot, and it
is the figure that goes to the loop model.

With the earlier retime the two paths agreed within 40 to 67 ps/V at 5 MHz, but at 25 MHz the
feedback path moved 100 to 170 ps/V more than the reference path. The phase buffer moves 2 to 3
ps/V against 25.

## Floating-pair varactor

The core's varactor is now one floating pair a side (the oscillator note, "Varactor, third
attempt"). Each device has its gate coupled to one drain and fed from VVAR through 8.4 kohm, and its
channel coupled to the other drain and fed from VTUNE through 20 kohm, so both terminals carry the
drains' ripple. The channel nodes are a path of their own: VTUNE is held by the bench, so the step
moves them by a current into every channel node of the four cores and reads them there. Without
that path the sum counted the gates' ripple and missed the channels' equal one, and overstated
the tones 1.4 to 3.2 times.

Every figure is from the schematic, in the whole signoff run C (the model bench's pushing step).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| push_band, push_vtune_v | 9, 0.550 V | 9, 0.602 V | 11, 0.511 V |
| transfer_vvar_pct | 30.2 | 30.7 | 29.9 |
| transfer_vg2_pct | 9.1 | 11.1 | 9.2 |
| sens_vvar_mhz_per_v | -229.0 | -217.6 | -207.8 |
| sens_channel_mhz_per_v | 251.2 | 234.7 | 246.1 |
| sens_tail_mhz_per_v | 388 | 238 | 479 |
| push_osc_mhz_per_v (25, 50 MHz) | 41.3, 36.4 | 48.6, 43.2 | 50.8, 35.9 |
| push_predict_mhz_per_v | 41.8, 49.4 | 59.8, 46.7 | 33.1, 48.9 |
| push_agree_pct | 9.0, 35.7 | 56.6, 40.9 | 35.7, 69.1 |
| push_model_max_mhz_per_v | 49.4 | 60.6 | 48.9 |
| path_diff_ps_per_v (5, 25 MHz) | 19.3, 13.7 | 8.6, 9.1 | 2.8, 3.2 |

The ring now pushes 36 to 51 MHz/V, a third of the three sections' figure, and the paths differ by
3 to 19 ps/V. Nearly all of the ring's pushing now comes through VVAR, which moves 30 % of the
ripple because the eight gate feeds of a core tie it to about 9 pF that is coupled to the drains.
With VVAR still, the gate and channel sensitivities are nearly equal and opposite, so the sum of
two large terms decides the prediction, which agrees with the tones only within 9 to 69 %. The loop
model takes the larger of the worst prediction and the tones, 49 to 61 MHz/V, and gives 18.0, 20.8
and 19.3 ps pk-pk at tt, ss_hot and ff_cold against the specification's 6 ps. A few hundred
picofarads on VVAR, or a VVAR buffer that holds it against the gates' charge, is the next step.

## Path delays (second attempt)

Each path's delay moves by 230 to 430 ps/V, nearly all of it in cml2cmos. Both paths end in that
converter, so only the difference between them reaches the detector. retime now has a tail of
eight unit fingers under the clock pair of each latch (about 140 uA at 0.2 V). The clock gates are
still AC-coupled through 0.1 pF, and they are biased from a replica diode standing on 10 kohm. The
clock's common mode hangs from VDD through the divider's loads and passes the couplers above their
corner (80 MHz), but it now moves only the tail node. In the earlier cell the clock devices had no
tail, so the same ripple set the latch current, and the feedback path's sensitivity grew with
frequency.

| Figure (push_paths, 5 and 25 MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_ps_per_v | 313.0, 317.8 | 423.0, 432.6 | 227.6, 228.8 |
| fb_ps_per_v | 332.1, 327.6 | 431.7, 424.2 | 229.8, 226.8 |
| path_diff_ps_per_v | 19.3, 13.7 | 8.6, 9.1 | 2.8, 3.2 |
| path_diff_ps_per_v, earlier retime | 40.1, 172.3 | 67.1, 247.4 | 39.9, 193.6 |

The figures come from the model bench's step `pushing` at each corner (deck push_paths, schematic).
Hand runs of the same deck through the step's own fit gave the same values, and the variants
below are such hand runs. path_diff_ps_per_v meets 30 ps/V at all three corners, and buf_ps_per_v
stays at 1.8 to 2.9 ps/V. The supply-jitter row is still set by the ring's pushing.

ref_buf and cml2cmos are unchanged. retime's loads are 2.7 kohm, which keeps 0.37 V a side at the
lower current. With a 1 GHz clock of 0.4 V a side the cell draws 0.348, 0.337 and 0.351 mA at tt,
ss_hot and ff_cold, against 0.343, 0.323 and 0.342 mA before. At ss_hot and a 1.15 GHz clock it
captures a Q8 edge that arrives up to 830 ps after the sampling edge, as the earlier cell did (both
scratch decks). The divider step still divides at every corner, and its worst figure is unchanged
(82.3 mV a side, ss_hot, 3.4 GHz). At ff_cold and 3.4 GHz the second stage now needs one step of
the grid more (81.9 mV against 66.7 mV).

| Variant (push_paths, path_diff at 5 and 25 MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Tailed retime, 200 uA a latch, 2 kohm loads | 10.3, 7.6 | 34.2, 31.9 | 4.5, 5.0 |
| The same, cml2cmos biased from a threshold reference | 11.1, 12.4 | 58.4, 58.9 | 8.1, 10.2 |
| First row, ref_buf's pairs at 16 um | 17.9, 14.9 | 21.4, 20.6 | 7.3, 7.8 |
| As built, 140 uA a latch, 2.7 kohm loads | 19.3, 13.7 | 8.6, 9.1 | 2.8, 3.2 |

The threshold reference (a gate voltage across an rppd, with a start-up circuit) held cml2cmos's
tail current to about 3 %/V of the supply, against about 130 %/V for the self-bias, and cut each
path's sensitivity by 33 to 39 % (the reference path to 194, 260 and 153 ps/V). The rest lies in
the converter's output inverter, whose threshold follows VDD while the node that drives it slews
slowly, and that share depends on the input edge. At ss_hot the reference edge reaches its
converter at 1.3 V/ns and retime's at 7 V/ns, so the two converters differed more and the
self-bias was kept. Wider ref_buf pairs steepen the reference edge to 1.7 V/ns and help at ss_hot,
but they add to ref_buf's own sensitivity at tt, and the as-built retime balances the corners
without them.

## VVAR held against the gates' charge (third attempt)

The eight gate feeds of the ring (two a core, each 280 fF from a drain and 8.4 kohm to VVAR)
couple about 2.24 pF from the drains into VVAR, and the drains sit on VDD through the coils'
centre taps. VVAR had 4 pF and a PMOS follower, so it moved by 30 % at 40 MHz. As a capacitive
divider, 3 % needs 2.24 pF x (1/0.03 - 1) = 72 pF or more on VVAR. At the low end the follower
holds it: with gm = 0.72 mS (1.4 kohm at tt), the coupled current at 100 kHz (1.4 uA/V) moves VVAR
by 0.2 %, so below about 1 MHz the limit is bias_ref's own ripple.

That ripple was largest at ss_hot, where the unit current followed VDD by 11 %/V. The PTAT loop's
NMOS cascodes shared ncas with the sinks, and at ss_hot ncas (0.77 V) put XMn2c in triode, so the
drain of XMn2 followed nb and with it VDD. The changes in bias_ref are these:

| Change | Effect |
|---|---|
| XMcvar, 320 sg13_lv_nmos of 10 by 5 um with the gate on VVAR and the rest on VSS (16,000 um2, 200 pF), in place of the 4 pF MIM | Holds VVAR from the follower's corner (about 0.5 MHz) up |
| XMcg2, 80 of the same on VG2 (4,000 um2, 50 pF), in place of the 4 pF MIM | The same for VG2 |
| The loop's cascodes XMn1c and XMn2c on their own gate ncore (XMk6 to XMk8), 0.08 to 0.17 V below ncas | The unit current moves by 1.2 to 2.9 %/V at the three corners |
| The pull-ups and their reference XMpr3 at 240 by 6 um in 24 fingers, from 80 by 2 um | The VVAR pull-up moves by 8 to 10 %/V, against 13 to 29 %/V |
| XMsc, a pull-up of under 1 uA on ncore while EN is high | Start-up, below |

The MOS capacitor gives 12.4 fF/um2 at 0.87 V at tt (11.7 at ss_hot, 13.0 at ff_cold), about
eight times cap_cmim, which would need 130,000 um2 for the same 200 pF. Its gate leakage is
largest at ff_cold: 2.4 uA on VVAR and 0.34 uA on VG2 (at 0.78 V), against the follower's 80 uA.

VVAR stays at 0.887, 0.868 and 0.857 V at tt, ss_hot and ff_cold (0.888, 0.871 and 0.858 V before),
and VG2 at 0.845, 0.906 and 0.780 V (0.844, 0.907 and 0.778 V). The unit current falls by 1.0 % at
tt and 2.4 % at ss_hot and is unchanged at ff_cold, so VMID falls by 5 and 14 mV. bias_ref draws
0.508 mA at tt, 3.6 uA more than before.

Every figure below is from the schematic, in the model bench's step `pushing` at the corner
(`make deck STEP=pushing`, decks push_bias, push_ring, push_paths and push_buffer).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| push_band, push_vtune_v | 9, 0.545 V | 9, 0.588 V | 11, 0.510 V |
| transfer_vvar_pct | 2.04 | 2.49 | 1.88 |
| transfer_vg2_pct | 2.81 | 4.59 | 2.63 |
| transfer_vmid_pct | 11.6 | 17.9 | 12.3 |
| transfer_tail_pct | 2.1 | 4.7 | 2.0 |
| transfer_ib_vco_pct | 6.4 | 16.1 | 6.7 |
| sens_vdd_mhz_per_v | 8.9 | -5.4 | 12.2 |
| sens_vvar_mhz_per_v | -232.4 | -226.4 | -203.3 |
| sens_channel_mhz_per_v | 254.0 | 244.9 | 248.3 |
| sens_tail_mhz_per_v | 402 | 252 | 486 |
| push_osc_mhz_per_v (25, 50 MHz) | 21.6, 25.7 | 24.1, 22.2 | 7.4, 12.8 |
| push_predict_mhz_per_v | 23.4, 32.4 | 12.2, 15.9 | 29.3, 43.6 |
| push_agree_pct | 19.9, 66.1 | 56.4, 37.8 | 319, 318 |
| push_model_max_mhz_per_v | 32.4 | 15.9 | 43.6 |
| path_diff_ps_per_v (5, 25 MHz) | 19.3, 13.7 | 8.6, 9.1 | 2.8, 3.2 |

VVAR now moves by 1.9 to 2.5 % and meets 3 % at every corner. VG2 meets it at tt and ff_cold but
moves by 4.6 % at ss_hot, where 0.23 V is left across its pull-up and the diode's 1/gm (7.8 kohm)
turns the pull-up's 13 %/V into 4 % of the ripple. The ring's pushing in the tones fell from 36 to 51
MHz/V to 7 to 26 MHz/V, but only the 25 MHz tone at ff_cold meets 8 MHz/V. With VVAR still, the varactor's gate and channel nodes both follow the drains
above their feeds' corners (33 % at 25 MHz at tt), and what is left comes from three terms of
similar size: the difference of the gate and channel sensitivities, the tail feed and the drains'
own tie to VDD. The first two lie in the core. The prediction is the difference of two large sums
and overstates the tones at ff_cold three to four times, and the loop model takes the larger of the
worst prediction and the tones.

The whole model bench at each corner (`make model`, schematic) gives supply_jitter_ps of 15.3, 11.1
and 17.8 ps at tt, ss_hot and ff_cold (18.0, 20.8 and 19.3 ps before), still against 6 ps. Nearly
all of it is the ring's term at about 1 MHz, where the loop model applies one flat pushing, the larger of
the worst prediction over the band and the tones (32.4, 24.1 and 43.6 MHz/V). With the tones' own figures in its place, tt would give 12.2 ps and
ff_cold about 5 ps, and 8 MHz/V gives 4.1 ps at tt. The lower unit current at ss_hot shows in the
ring step there: 2.30 mA a core (2.35 before), a swing of 0.145 V (0.150 V) and div_margin 0.88
(0.91).

At ss and -40 C, VVAR sits at 1.03 V, which leaves 0.11 V across its pull-up, and it moves by 11 %
at 100 kHz as before (hand .ac of push_bias's circuit, scratch deck).

After EN rises on a steady supply, VVAR comes within 1 % of its final value in 3.4, 3.6 and 3.0 us
at tt, ss_hot and ff_cold (3.1, 1.2 and 10.3 us before), well inside the 20.5 us that the logic
waits. At ss, 1.14 V and -40 C the earlier cell never started after an EN edge, because na charged
while the loop's cascodes were off and XMsd held the kick low. With XMsc it settles in 3.5 us. After a
1 us supply ramp with EN high, VMID is within 1 % 0.2 us after the ramp and VVAR 3.4 us after it
(18.6 and 19.0 us before). These start-up times come from bias_ref alone in a scratch deck, with
each sink loaded by 1 kohm to VDD.
