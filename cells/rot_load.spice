.subckt rot_load INP INN VDD VSS

* gate bias from a diode at the rotation detector replica's density
Xrbias VDD bias VSS rppd w=0.5u l=114u ; 60 kohm, 10 uA at tt
XMdiode bias bias VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 20 uA/um, as rot_det's replica
Xcbias bias VSS cap_cmim w=10u l=10u ; 0.15 pF, holds the bias against the clock

* rot_det's clock input on PH0, coupler and gates
* The dummies are wider than rot_det's clock devices, because the real devices' drains move
* against their gates and add Miller charge that a dummy with its drain at VSS lacks.
Xrckp bias gate_p VSS rppd w=0.5u l=76u ; 40 kohm, as in rot_det
Xrckn bias gate_n VSS rppd w=0.5u l=76u ; 40 kohm, as in rot_det
Xcckp INP gate_p cap_cmim w=6u l=6u ; 55 fF coupler, as in rot_det
Xcckn INN gate_n cap_cmim w=6u l=6u ; 55 fF coupler, as in rot_det
XMgp VSS gate_p VSS VSS sg13_lv_nmos w=5.4u l=0.13u ng=4 ; four 1u clock devices and 1.4u for their moving drains
XMgn VSS gate_n VSS VSS sg13_lv_nmos w=5.4u l=0.13u ng=4 ; four 1u clock devices and 1.4u for their moving drains

.ends rot_load
