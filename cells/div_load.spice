.subckt div_load CKP CKN VDD VSS

* gate bias near the divider replica's
Xrtop VDD bias VSS rppd w=0.5u l=175u ; 92 kohm, 6 uA divider
Xrbot bias VSS VSS rppd w=0.5u l=205u ; 108 kohm, 0.65 V at tt like the replica
Xcbias bias VSS cap_cmim w=10u l=10u ; 0.15 pF, holds the bias against the clock

* one clock input of div2_cml, coupler and gates
Xrckp bias gate_p VSS rppd w=0.5u l=38u ; 20 kohm, as in div2_cml
Xrckn bias gate_n VSS rppd w=0.5u l=38u ; 20 kohm, as in div2_cml
Xcckp CKP gate_p cap_cmim w=10u l=10u ; 0.15 pF coupler, as in div2_cml
Xcckn CKN gate_n cap_cmim w=10u l=10u ; 0.15 pF coupler, as in div2_cml
XMgp VSS gate_p VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 ; two 10u clock devices on each side
XMgn VSS gate_n VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 ; two 10u clock devices on each side

.ends div_load
