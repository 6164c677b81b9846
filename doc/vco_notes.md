# Oscillator

The oscillator is a closed ring of four LC cores (vco_core) coupled by four transformers (xfmr), as in "A Multi-Phase Coupled Oscillator Using Inductive Resonant Coupling and Modified Dual-Tank Techniques" (Jiang, Noori, Dai, IEEE JSSC 2018), Sections II and III. Transformer Tj carries the drain swing of core j (its primary L1, centre tap at VDD) onto the gates of core j+1 (its secondary L2, centre tap at VG2). The secondaries of T0 to T2 land with S1 on the N gate, and T3 lands with S1 on the P gate, so the ring needs 180 degrees in four steps. With this wiring the mode that starts is the lower mode in which core j+1 lags core j by 45 degrees. Reversing the direction of the coupling (core j+1 driving the gates of core j) reverses the rotation.

## Core

Each core has an NMOS cross-coupled pair (XM1, XM2) whose drains sit on DP and DN and whose gates sit on GP and GN. C2 couples each drain to the opposite gate. The two tail devices XM3 and XM4 share the source node of the pair. Each tail gate takes the opposite drain's swing through C_F and its DC bias through R_b from a filtered, VSS-referred node. That node is a diode fed with two 20 uA units mirrored from the standard PMOS diode on IB, followed by a 40 kohm and 2 pF filter. EN low opens the mirror branch and pulls the filtered node to VSS, which turns the tails and the core off.

The drain capacitance C1 is a fixed MIM (DP to DN), a 4-bit binary bank and a MOS varactor. Each bank bit is a pair of MIM capacitors with an NMOS switch between them. Bk high switches bit k in, so code 15 is the lowest frequency. The switch nodes are held at VSS by rppd. The varactor is sg13_lv_nmos with rfmode=1, with source and drain on VTUNE and the gate coupled to the tank through a MIM capacitor, so the frequency rises with VTUNE. It is split into three sections a side, biased at VVAR and at two levels of a local string fed by one mirrored unit (0.87 V and 0.71 V at tt). The sections invert one after another across the VTUNE window. Every tank and gate node carries a 15 fF estimated wire load until the layout exists.

| Item | Value | Reason |
|---|---|---|
| L1, L2, k | 2.9 nH, 8.7 nH, 0.6 | Larger L1 cuts the tank capacitance and the varactor load on VTUNE |
| Half-coil coupling kc | 0.5 | Cross coupling of each half pair is k (1 + kc) / 2 = 0.45 |
| Coil loss | Series R for Q = 2 coil_q at 4 GHz, parallel R for Q = 2 coil_q | Q is coil_q at 4 GHz and 0.8 coil_q at 8 GHz |
| Winding capacitance | Self-resonance of each winding alone at 16 GHz | Apparent primary Q 8.6 and apparent L 3.1 nH at 4 GHz (tt) |
| C2 | 60 fF | Larger C2 lowers the doubled-frequency mode's start-up gain |
| C_F, R_b | 30 fF, 20 kohm | A third of the drain swing on the tail gate |
| XM1, XM2 | 40/0.13 um | Start-up within 4 ns at code 15 |
| XM3, XM4 | 60/0.2 um, 60 times the diode | 3.4 mA a core in oscillation at tt |
| Fixed C | 260 fF, DP to DN | Centres band 8 at 4.0 GHz |
| Bank | 31, 62, 124, 238 fF a side, switches 4, 8, 16, 32 um | The MSB is trimmed from 248 fF for the switch parasitics |
| Varactor sections | 22 um on 280 fF (VVAR), 11 um on 175 fF (0.87 V), 11 um on 175 fF (0.71 V), all l = 0.3 um | Kvco near 200 MHz/V over the window |
| VG2, VVAR | 0.80 V, 1.00 V | VVAR places the top section's transition near VTUNE 0.6 V |
| Tail current | 3.4 mA a core at band 8 (2.5 mA at rest) | Budget 4.0 mA |

## Measured at tt

The testbench drives the ring with ideal bias: each IB sunk by 20 uA, VG2 and VVAR through 10 kohm, and VTUNE stepped 0.30, 0.425, 0.55, 0.675 and 0.80 V for 4 ns each after 6 ns at 0.30 V. Every drain carries 60 fF for the phase buffer and rot_det. The ring starts from rest after a 20 fC kick into D0P. Frequency comes from the differential zero crossings of core 0 over the last 2.4 ns of each step, at 5 ps a time point.

```
ring bench, band 8
.include /work/hdr/tt.spice
.include /work/main/cells/xfmr.spice
.include /work/main/cells/vco_core.spice
.include /work/main/cells/top/vco_ring.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 {vdd}
Iib0 ib0 0 20u
Iib1 ib1 0 20u
Iib2 ib2 0 20u
Iib3 ib3 0 20u
Vvarsrc vvars 0 1.0
Rvvar vvars vvar 10k
Vg2src vg2s 0 0.8
Rvg2 vg2s vg2 10k
Vtune vtune 0 pwl(0 0.30 9.9n 0.30 10n 0.425 13.9n 0.425 14n 0.55 17.9n 0.55 18n 0.675 21.9n 0.675 22n 0.8 25.9n 0.8)
Xring d0p d0n d1p d1n d2p d2n d3p d3n vtune vvar vg2 b0 b1 b2 b3 ib0 ib1 ib2 ib3 en vdd 0 vco_ring
Cl0p d0p 0 60f
Cl0n d0n 0 60f
Cl1p d1p 0 60f
Cl1n d1n 0 60f
Cl2p d2p 0 60f
Cl2n d2n 0 60f
Cl3p d3p 0 60f
Cl3n d3n 0 60f
Ikick 0 d0p pulse(0 200u 0.1n 20p 20p 100p 1)
.option method=trap
.tran 5p 26n 0 5p
.control
set num_threads=1
run
wrdata band8.dat v(d0p,d0n) v(d1p,d1n) v(d2p,d2n) v(d3p,d3n) i(vdd)
.endc
.end
```

| Band code | f at 0.30 V (GHz) | f at 0.55 V (GHz) | f at 0.80 V (GHz) | Kvco over the window (MHz/V) |
|---|---|---|---|---|
| 0 | 4.349 | 4.411 | 4.470 | 241 |
| 4 | 4.143 | 4.199 | 4.251 | 216 |
| 7 | 4.012 | 4.065 | 4.113 | 201 |
| 8 | 3.971 | 4.023 | 4.069 | 197 |
| 9 | 3.933 | 3.984 | 4.029 | 193 |
| 11 | 3.855 | 3.904 | 3.947 | 184 |
| 15 | 3.710 | 3.755 | 3.794 | 168 |

The preset band is 8, which reaches 4.0 GHz near VTUNE 0.45 V. Its Kvco is 162 to 225 MHz/V across the four steps (197 MHz/V mean), lowest at the top of the window. The band step is 42 MHz from 7 to 8 and 39 MHz from 8 to 9, so the fine range of band 8 (98 MHz) is 2.3 to 2.5 steps. Coverage at tt is 3.71 to 4.47 GHz.

| Quantity at tt | Value |
|---|---|
| Rotation, codes 0, 8, 15, kicks of both signs at 15 | Core j+1 lags core j by 45.0 degrees |
| Start-up to 90 % swing | 2.8 ns (code 0), 3.5 ns (code 8), 4.0 ns (code 15) |
| Supply current, four cores | 13.6 mA at band 8 (14.6 at band 0, 13.0 at band 15) |
| Differential drain swing | 0.80 V amplitude at band 8 |
| VTUNE capacitance, four cores at rest | 1.53 pF at 0.30 V, 0.90 pF at 0.55 V, 0.50 pF at 0.80 V |
| Current with EN low | 0.16 mA (unit diodes and varactor strings) |
| Run time | About 5 ms a time point on one thread |

In the whole loop the drains also carry the phase buffers' 9.1 um2 input pairs, which load them more than the 60 fF above. The loop bench's band scan, with the product's phase tree, puts the ring about 2.5 % lower, and the band nearest 4.0 GHz at VMID is then band 6 at tt.

## Corners

| Band 8 | f at 0.30, 0.55, 0.80 V (GHz) | Kvco (MHz/V) | Current (mA) | Swing (V) | Start-up (ns) |
|---|---|---|---|---|---|
| ss_hot | 3.878, 3.925, 3.976 | 149 to 244 | 7.8 | 0.36 | 5.6 |
| ff_cold | 4.103, 4.142, 4.184 | 148 to 167 | 23.8 | 1.38 | 1.9 |

Both corners start in the intended rotation. Note that the tail current moves by a factor of three between the corners. The tails run near the triode edge, so their current follows the pair's gate-source voltage against the fixed VG2, and ss_hot loses both current and swing. At ss_hot band 8 no longer reaches 4.0 GHz, and the band search must move to a lower code. Coverage at the corners (codes 0 and 15) has not been run yet.

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| No oscillation, 1.7 mA a core | With VG2 at 0.75 V the tail devices sat at 0.1 V drain voltage | VG2 raised to 0.80 V, pair and tails widened |
| Start-up took 14 ns at code 15 | Separate sources per side left each half degenerated by its triode tail | The pair shares one source node |
| Core j+1 led core j by 45 degrees | With separate sources the other rotation had more gain | Reversing the coupling direction fixed it there, but with the shared source node the rotation flipped back, so the ring keeps Tj from core j to core j+1 with S1 on the N gate |
| Band step 58 MHz from 7 to 8 against 45 elsewhere | Off-switch parasitics of the lower bits | MSB trimmed to 238 fF |
| Kvco fell to 105 MHz/V at 0.80 V, with the lowest section idle | The string levels placed the lowest transition below VTUNE 0.30 V | String levels raised to 0.71 V and 0.87 V, the VVAR section doubled |
