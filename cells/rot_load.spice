.subckt rot_load INP INN VDD VSS

* gate bias near the rotation detector's replica
Xrtop VDD bias VSS rppd w=0.5u l=190u ; 100 kohm, 6 uA divider
Xrbot bias VSS VSS rppd w=0.5u l=190u ; 100 kohm, bias at vdd/2 like the replica's
Xcbias bias VSS cap_cmim w=10u l=10u ; 0.15 pF, holds the bias against the clock

* rot_det's clock input on PH0, coupler and gates
Xrckp bias gate_p VSS rppd w=0.5u l=76u ; 40 kohm, as in rot_det
Xrckn bias gate_n VSS rppd w=0.5u l=76u ; 40 kohm, as in rot_det
Xcckp INP gate_p cap_cmim w=6u l=6u ; 55 fF coupler, as in rot_det
Xcckn INN gate_n cap_cmim w=6u l=6u ; 55 fF coupler, as in rot_det
XMgp VSS gate_p VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ; four 1u clock devices on each side
XMgn VSS gate_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 ; four 1u clock devices on each side

.ends rot_load
