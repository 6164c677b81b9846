.subckt rot_dload INP INN VDD VSS

* tail bias from a diode at the rotation detector replica's density
Xrbias VDD bias VSS rppd w=0.5u l=114u ; 60 kohm, 10 uA at tt
XMdiode bias bias VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 20 uA/um, as rot_det's replica
Xcbias bias VSS cap_cmim w=10u l=10u ; 0.15 pF, holds the bias against the phase

* rot_det's data input on PH1, pair, loads and tail at rest
XMtail tail bias VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA at rest, as rot_det's track device
XMinp out_n INP tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; as rot_det's data device
XMinn out_p INN tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; as rot_det's data device
Xrp VDD out_p VSS rppd w=0.5u l=9.5u ; 5 kohm, as in rot_det
Xrn VDD out_n VSS rppd w=0.5u l=9.5u ; 5 kohm, as in rot_det

.ends rot_dload
