.subckt div_load CKP CKN VDD VSS

* gate bias from a diode at the divider replica's density
Xrbias VDD bias VSS rppd w=0.5u l=114u ; 60 kohm, 10 uA at tt
XMdiode bias bias VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 20 uA/um, as the divider replica
Xcbias bias VSS cap_cmim w=10u l=10u ; 0.15 pF, holds the bias against the clock

* one clock input of div2_cml, coupler and gates
Xrckp bias gate_p VSS rppd w=0.5u l=38u ; 20 kohm, as in div2_cml
Xrckn bias gate_n VSS rppd w=0.5u l=38u ; 20 kohm, as in div2_cml
Xcckp CKP gate_p cap_cmim w=10u l=10u ; 0.15 pF coupler, as in div2_cml
Xcckn CKN gate_n cap_cmim w=10u l=10u ; 0.15 pF coupler, as in div2_cml
XMgp VSS gate_p VSS VSS sg13_lv_nmos w=21u l=0.13u ng=10 ; two 10u clock devices and 1u for their moving drains
XMgn VSS gate_n VSS VSS sg13_lv_nmos w=21u l=0.13u ng=10 ; two 10u clock devices and 1u for their moving drains

.ends div_load
