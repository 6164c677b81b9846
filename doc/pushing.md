# Supply pushing

A ripple on VDD reaches the output phase in two ways. It pulls the ring's frequency, and it moves
the delays of the reference path, the feedback path and the phase buffers. The model bench's step
`pushing` (`elvox/pushing.py`) measures both at the corner, on the schematic, and passes them to the
loop model in `_push`: the ring's pushing in Hz/V below 3 MHz and at the supply tones of 25 and 50
MHz, the difference of the two paths' delay sensitivities in s/V and the phase buffer's in s/V.
Every figure is computed in `elvox/measure.py`, and a run that fails or a waveform that can't be
read ends the step with an error.

## Design

The four coil taps and the eight phase buffers run from VREG, which vreg makes from VDD at 0.85 V
with 600 pF on the rail (Oscillator, "Regulated rail"). The drains' common mode is VREG, and the
buffers, which are DC-coupled to the drains, load the tanks from the same rail, so the two large
paths that once set the ring's pushing (the buffers' own supply and the taps) reach the ring only
through vreg's transfer. The rest of the supply reaches the ring in three ways:

| Path | Where it enters | How it is held |
|---|---|---|
| VVAR, VG2 and the tail feed | bias_ref's outputs, referred to VSS | Weak-inversion pull-ups, VVAR's on a reference of their own, and MOS capacitors of 200 pF (VVAR) and 50 pF (VG2) against the charge that the gate feeds couple from the drains |
| The varactor | A floating pair, gate and channel both coupled to the drains | A ripple on the drains moves both terminals, so little of it appears across the device |
| The bank | Its own connections to VDD inside vco_core | Not held (below) |

The bank has two paths. The bits drive the switch gates at VDD, so a ripple moves an on switch's
resistance and with it the capacitance that the switch puts across the tank. The bank's inverters
rest an off switch's nodes at 0.55 of VDD, so the ripple moves its junctions. An .ac at 4 GHz of one
core's bank at ss_hot put the first at +3.4 (band 8) to +3.6 fF/V (band 7) and the second at -0.65
to -0.86 fF/V across the tank. One band step there is 12.2 fF and about 45 MHz, so 1 fF/V is about
3.7 MHz/V and the two paths come to about -13 and +3 MHz/V (hand run on the cells of commit 24a2dc5,
whose vco_core is the present one; the deck is not in the repository, `runs/unconfirmed.md`). The
mirror (XMbias, XMmirror) reaches the ring through the tail feed, which the step reports as the
tail's transfer, and the enable switches carry nothing while EN is high.

Each path's delay moves by a few hundred ps/V (`ref_ps_per_v`, `fb_ps_per_v`), nearly all of it in
cml2cmos. Both paths end in that converter, so only the difference between them reaches the
detector. retime has a tail of eight unit fingers under the clock pair of each latch (about 140 uA
at 0.2 V) and 2.7 kohm loads, which keep 0.37 V a side. The clock gates are AC-coupled through
0.1 pF and biased from a replica diode standing on 10 kohm. The clock's common mode hangs from VDD
through the divider's loads and passes the couplers above their corner (80 MHz), but it moves only
the tail node.

## Bias transfer

`benches/push_bias.sp` holds bias_ref, vreg, the four cores of vco_ring and the eight phase buffers
at the band nearest 4.0 GHz, with VTUNE held at VMID through 10 ohm. VDD carries the .ac source, and
the sweep runs from 100 kHz to 50 MHz at 20 points a decade after an operating point. The step
writes the probe list into the run folder, so the deck follows the core when its nodes change. The
varactor feeds are read from `cells/vco_core.spice`: every node that reaches a varactor gate through
an rppd resistor. The tail feed and its gates are named in `TAIL_FEED` and `TAIL_GATES`, and the
step stops with an error when the core no longer has them.

Each transfer is the node's ripple as a share of the VDD ripple, and its worst over the band is
printed. VVAR and VG2 must stay at 3 % or less. The unit diodes of the cores hang from VDD, so their
figure is the ripple across the diode (VDD less IB_VCO), which is what the mirrors copy. The
transfers that the ring model uses are taken one step further, at the nodes the feeds drive: the
varactor gates, the tail gates and VG2. Above the corner of each feed resistor with its coupling
capacitor, a gate follows the drain it is coupled to, and the drains follow VREG.

## Ring

`benches/push_ring.sp` is the same circuit in a transient at 5 ps, started by an 80 fC kick into
D0P. The band bits and RING_EN come from fixed sources at the corner's supply, so they do not follow
the step or the tones. On the chip the controller drives them from VDD, so these figures leave out
the bank's gate path. Frequency comes from the rising zero crossings of core 0's differential drain
voltage. All runs share the start-up, and each is compared with the run without a disturbance
(`push_base`) edge by edge, so the slow settling of the bias nodes after start-up cancels.

The sensitivities are partial derivatives of the frequency. Short runs each move one variable: VDD
by 20 mV, or one bias node by a current into it (VVAR, the varactor channels, the tail feed and VG2,
the internal nodes in all four cores). VTUNE is held by the bench, so the channel nodes are moved by
a current into every channel node of the four cores and read there. Each current is sized from two
operating points (with 0.5 uA and without) to move its own node by about 20 mV, and is kept under
50 uA. The runs are read over 3 ns that begin 4.5 ns after the ring has started, which is when the
drain swing of `push_base` first reaches 90 % of its final level. In that window each run gives the
slope of its edge shift, so its frequency change, and the change of every gate node averaged over
whole cycles. The runs are solved together, so a node that a current also moves through a shared
resistor and a node that drifts while the swing settles are both accounted for, and every node keeps
its own network. The VDD figure is then the direct effect with every gate still: the rail through
vreg, the bank and the buffers' bias.

The supply step's run starts from its own operating point at VDD + 20 mV, so every node of the ring,
bias_ref, vreg and the buffers starts at its settled value for the stepped supply. Its frequency
shift against `push_base`, divided by 20 mV, is the whole pushing with every path moving together
(`push_low_mhz_per_v`), which the loop model takes below 3 MHz. It is read over 6 ns from the start
of the step window, so this one run is held 3 ns longer than the others. The reading falls by about
0.3 MHz/V a ns as the start-up's disturbance of the AC-coupled feeds dies away, so the figure may
lie up to 10 % above the settled one. That resolution was taken on the design with the taps fed from
VDD (runs of the deck held for 20 ns at tt, band 9, commit 45df094): over 6 ns windows starting 2.5
to 9.5 ns after the start it read 20.3 to 18.4 MHz/V with a 20 mV step and 19.7 to 17.9 with 40 mV,
and over 3 ns windows it spread from 17.7 to 21.5 MHz/V. It has not been taken again on the rail.

`push_sine` puts two 10 mV tones on VDD, at 25 and 50 MHz, and its edge shift against `push_base`
from 6.5 to 42.9 ns is fitted with both tones and a quadratic background. The window holds 0.9 of a
period of 25 MHz, the lower tone and the tones' difference, plus the 0.25 ns that an edge may fall
short at either end. The frequency phasor is the shift's phasor times -f j w, and its ratio to the
supply phasor is the pushing at each tone (`push_osc_mhz_per_v`, 25 MHz first). The prediction is
the direct figure plus the sum, over the paths, of each sensitivity times the .ac transfer to the
nodes it reaches, in magnitude and phase. The same sum over the whole band gives the worst pushing
(`push_model_max_mhz_per_v`), which is printed as a check and not passed to the model.

The 25 MHz tone is the weaker reading, because over 36 ns the edge shift's slow background is not
quite quadratic and part of it falls on the lower tone. Between 3 and 25 MHz the model takes the
largest of the step's and the tones' figures, so an error of the lower tone reaches the supply
jitter only where it is the largest of the three. The gate and channel sensitivities are nearly
equal and opposite, so the prediction is the difference of two large sums and agrees with the tones
only loosely (`pushing_agreement` in `signoff/pending`). The loop model therefore takes measured
figures only.

The band nearest 4.0 GHz is found by 3 ns runs of the same deck, read from 1.5 to 2.9 ns. They start
the ring as the ring step does, by a 150 fC pulse across each tank, each core 31 ps after the one
before, so the ring runs in its 45-degree mode at nearly its full swing within 1 ns. The search jumps
from band 8 by a typical band step and walks until 4.0 GHz is bracketed. It stops early at a band
that lies within 0.3 of the local band step of 4.0 GHz, the step taken from the nearest band already
run, because a neighbour could then be nearer only if its own step were under 0.6 of that step. The
sensitivity runs keep the kick into one tank, because the sensitivities depend on the start and on
the time of the read (Design failures, "Model bench run time").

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
fitted from 80 to 280 ns, one period of the lower tone. The difference of the two complex
sensitivities is the figure that the supply jitter row uses.

`benches/push_buffer.sp` drives one ph_buf on VREG from a 4 GHz differential sine through 50 ohm,
centred on VREG as the coils' taps hold the drains. Its amplitude a side is the ring's own at the
corner, a quarter of the peak-to-peak of core 0's differential drain voltage in `push_base` from 6.5
to 42.9 ns (`buf_drive_v`). Its load is one phase's share: div_drv with div_load, rot_load and 30 fF
a side. The buffer's shift is tens of femtoseconds, so its output edges are compared with a run
without the tone. The tone is 10 mV at 50 MHz, and the edges are fitted from 2 to 22 ns.

## Figures

Every figure is printed by the model bench at the corner (`make model CORNER=...` or `make deck
STEP=pushing CORNER=...`, schematic). The supply jitter that the loop model makes of them is the row
supply_jitter in `runs/table.md` and `runs/values.csv`.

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

Run J (`bash .ci/run`, commit 11f6840, schematic) gives these figures at the three corners:

| Pushing step, run J | tt | ss_hot | ff_cold |
|---|---|---|---|
| push_low_mhz_per_v | 5.22 | 8.12 | 10.12 |
| push_osc_mhz_per_v at 25 and 50 MHz | 12.1, 14.2 | 22.2, 22.7 | 5.7, 9.2 |
| push_agree_pct at 25 and 50 MHz | 100.3, 99.9 | 72.7, 80.2 | 183.6, 152.1 |
| supply_jitter_ps (loop model) | 4.48 | 7.11 | 4.85 |

Over the three corners VVAR moves 1.4 to 1.7 % of a ripple and VG2 1.9 to 4.2 %, and the paths
differ by 3.3 to 16.1 ps/V. At ss_hot the ring's own VDD term, sens_vdd_mhz_per_v, is -6.3 MHz/V.

push_low misses 5 MHz/V at every corner (`elvox:spec:push_low` in `signoff/pending`). The supply
jitter misses 6 ps at every corner with the bits driven from VDD (`elvox:spec:supply_jitter`). With
the bits held, as in these figures, it misses at ss_hot only, where the tones set it. With the taps
and buffers on the rail the bank is the largest path left.
VG2 misses 3 % at ss_hot, where about 0.23 V is left across its pull-up (`bias_supply_rejection`).
The paths' difference meets 30 ps/V at the three corners and lies above it at the two crossings run
(`path_diff_crossings`, `runs/crossings.md`).

bias_ref's own transfer to VVAR and VG2 with the ring at rest as load, including the slow and cold
crossing, is the notes bench bias_ac (Oscillator, "Biases from bias_ref"), and bias_ref's start-up
after a supply ramp or an EN edge is the notes bench bias_start (Reference path, detector, pump,
filter and bias, "Start-up").
