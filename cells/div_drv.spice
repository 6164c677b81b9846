.subckt div_drv INP INN OUTP OUTN IB VDD VSS

* bias
XMbias IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; shared 20 uA unit diode
XMcopy bias_n IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; one unit copy
XMref bias_n bias_n VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; reference finger for the tail
XMtail tail bias_n VSS VSS sg13_lv_nmos w=36u l=0.5u ng=18 ; 18 fingers, 0.36 mA

* input pair and loads
XMinp OUTN INP tail VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; gain above 1.2 at 4 GHz, ss_hot
XMinn OUTP INN tail VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; gain above 1.2 at 4 GHz, ss_hot
Xrp VDD OUTP VSS rppd w=1u l=4.5u ; 1.2 kohm, 0.43 V swing
Xrn VDD OUTN VSS rppd w=1u l=4.5u ; 1.2 kohm, 0.43 V swing

.ends
