.subckt vco_ring D0P D0N D1P D1N D2P D2N D3P D3N VTUNE VVAR VG2 B0 B1 B2 B3 IB0 IB1 IB2 IB3 EN VDD VSS

* cores
Xcore0 D0P D0N G0P G0N VTUNE VVAR B0 B1 B2 B3 IB0 EN VDD VSS vco_core
Xcore1 D1P D1N G1P G1N VTUNE VVAR B0 B1 B2 B3 IB1 EN VDD VSS vco_core
Xcore2 D2P D2N G2P G2N VTUNE VVAR B0 B1 B2 B3 IB2 EN VDD VSS vco_core
Xcore3 D3P D3N G3P G3N VTUNE VVAR B0 B1 B2 B3 IB3 EN VDD VSS vco_core

* coupling, drains of core j into the gates of core j+1
* The secondaries land inverted (S1 on the N gate), which makes the 45 degree lag the
* mode that starts. Xt3 closes the ring with its secondary crossed against the others.
Xt0 D0P D0N TAP0 G1N G1P VG2 xfmr
Xt1 D1P D1N TAP1 G2N G2P VG2 xfmr
Xt2 D2P D2N TAP2 G3N G3P VG2 xfmr
Xt3 D3P D3N TAP3 G0P G0N VG2 xfmr

* drain taps
* Each primary's tap is fed through 58 ohm, which drops about 0.17 V at tt and keeps the
* drain peaks under 1.6 V at ff_cold. The 15 pF holds the tap's second harmonic. With
* 3.75 pF the tap resonated with the winding and the drains lost their shape.
Xrtap0 VDD TAP0 VSS rppd w=20u l=4.2u ; 58 ohm, 0.21 squares, 20 um wide for 3 mA
Xrtap1 VDD TAP1 VSS rppd w=20u l=4.2u ; matches Xrtap0
Xrtap2 VDD TAP2 VSS rppd w=20u l=4.2u ; matches Xrtap0
Xrtap3 VDD TAP3 VSS rppd w=20u l=4.2u ; matches Xrtap0
Xctap0 TAP0 VSS cap_cmim w=100u l=100u ; 15 pF, 1.3 ohm at 8 GHz
Xctap1 TAP1 VSS cap_cmim w=100u l=100u ; matches Xctap0
Xctap2 TAP2 VSS cap_cmim w=100u l=100u ; matches Xctap0
Xctap3 TAP3 VSS cap_cmim w=100u l=100u ; matches Xctap0
.ends vco_ring
