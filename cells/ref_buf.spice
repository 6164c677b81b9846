.subckt ref_buf INP INN OUTP OUTN IB VDD VSS
* bias
XMbias IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; shared 20 uA unit diode
XMtp tref IB VDD VDD sg13_lv_pmos w=4u l=1u ; 20 uA
XMtn tref tref VSS VSS sg13_lv_nmos w=2u l=0.5u ; tail mirror diode

* input common mode, one vss-referred node for both sides
XMcp vcm IB VDD VDD sg13_lv_pmos w=4u l=1u ; 20 uA
Xrcm vcm VSS VSS rppd w=0.5u l=72u ; 37.5 kohm, 0.75 V
Xccm vcm VSS cap_cmim w=36u l=36u ; 2 pF, quiet bias

* ac coupling, both sides alike
Xcip INP gp cap_cmim w=26u l=26u ; 1 pF against about 20 fF of gate
Xcin INN gn cap_cmim w=26u l=26u ; 1 pF against about 20 fF of gate
Xrip vcm gp VSS rppd w=0.5u l=40u ; 20 kohm, 8 MHz high-pass corner
Xrin vcm gn VSS rppd w=0.5u l=40u ; 20 kohm, 8 MHz high-pass corner

* first stage
XM1p d1n gp s1 VSS sg13_lv_nmos w=8u l=0.13u ; gain of about 3 at 100 uA a side
XM1n d1p gn s1 VSS sg13_lv_nmos w=8u l=0.13u ; gain of about 3 at 100 uA a side
XM1t s1 tref VSS VSS sg13_lv_nmos w=2u l=0.5u m=10 ; 200 uA
Xr1p VDD d1p VSS rppd w=2u l=16.75u ; 2.2 kohm, 0.44 V swing
Xr1n VDD d1n VSS rppd w=2u l=16.75u ; 2.2 kohm, 0.44 V swing

* second stage
XM2p OUTN d1p s2 VSS sg13_lv_nmos w=8u l=0.13u ; gain of about 3 at 120 uA a side
XM2n OUTP d1n s2 VSS sg13_lv_nmos w=8u l=0.13u ; gain of about 3 at 120 uA a side
XM2t s2 tref VSS VSS sg13_lv_nmos w=2u l=0.5u m=12 ; 240 uA
Xr2p VDD OUTP VSS rppd w=2u l=13.7u ; 1.8 kohm, 0.43 V swing
Xr2n VDD OUTN VSS rppd w=2u l=13.7u ; 1.8 kohm, 0.43 V swing
.ends ref_buf
