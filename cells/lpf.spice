.subckt lpf VCTRL VTUNE VDD VSS
* zero
Xr1 VCTRL zero VSS rppd w=2u l=35.9u ; 4.67 kohm sets the zero with c1
* c1 is 80 unit squares in parallel so the array can be placed as a regular grid
Xc1 zero VSS cap_cmim w=25u l=24.9u m=80 ; 80 x 0.9375 pF = 75 pF

* second and third poles
Xc2 VCTRL VSS cap_cmim w=34.1u l=34.1u ; 1.75 pF
Xr3 VCTRL VTUNE VSS rppd w=2u l=15.2u ; 2.0 kohm, 2.4 to 3.5 ns with c3 and the varactor load
Xc3 VTUNE VSS cap_cmim w=8.1u l=8.1u ; 0.1 pF, the four cores add 1.1 to 1.6 pF
.ends lpf
