.subckt vco_ring D0P D0N D1P D1N D2P D2N D3P D3N VTUNE VVAR VG2 B0 B1 B2 B3 IB0 IB1 IB2 IB3 EN VREG VDD VSS

* cores
Xcore0 D0P D0N G0P G0N VTUNE VVAR B0 B1 B2 B3 IB0 EN VDD VSS vco_core
Xcore1 D1P D1N G1P G1N VTUNE VVAR B0 B1 B2 B3 IB1 EN VDD VSS vco_core
Xcore2 D2P D2N G2P G2N VTUNE VVAR B0 B1 B2 B3 IB2 EN VDD VSS vco_core
Xcore3 D3P D3N G3P G3N VTUNE VVAR B0 B1 B2 B3 IB3 EN VDD VSS vco_core

* coupling, drains of core j into the gates of core j+1
* The secondaries land inverted (S1 on the N gate), which makes the 45 degree lag the
* mode that starts. Xt3 closes the ring with its secondary crossed against the others.
Xt0 D0P D0N VREG G1N G1P VG2 xfmr
Xt1 D1P D1N VREG G2N G2P VG2 xfmr
Xt2 D2P D2N VREG G3N G3P VG2 xfmr
Xt3 D3P D3N VREG G0P G0N VG2 xfmr

* drain taps on the rail
* Each tap keeps its own 15 pF to VSS beside its core, which holds the tap at the second
* harmonic. With 3.75 pF the tap resonated with the winding and the drains lost their shape.
Xctap0 VREG VSS cap_cmim w=100u l=100u ; 15 pF, 1.3 ohm at 8 GHz
Xctap1 VREG VSS cap_cmim w=100u l=100u ; matches Xctap0
Xctap2 VREG VSS cap_cmim w=100u l=100u ; matches Xctap0
Xctap3 VREG VSS cap_cmim w=100u l=100u ; matches Xctap0
.ends vco_ring
