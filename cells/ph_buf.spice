.subckt ph_buf INP INN OUTP OUTN IB VREG VDD VSS

* bias
XMbias IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; shared 20 uA unit diode
XMcopy bias_n IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; one unit copy
XMref bias_n bias_n VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; reference finger for the tail
XMtail tail bias_n VSS VSS sg13_lv_nmos w=88u l=0.5u ng=44 ; 44 fingers, 0.96 mA with the drain at 0.65 V

* input pair and loads
XMinp OUTN INP tail VSS sg13_lv_nmos w=36u l=0.25u ng=12 ; 9 um2 for phase-spacing match, short for gm
XMinn OUTP INN tail VSS sg13_lv_nmos w=36u l=0.25u ng=12 ; 9 um2 for phase-spacing match, short for gm
Xrp VREG OUTP VSS rppd w=2u l=2.9u ; 400 ohm, 0.38 V swing
Xrn VREG OUTN VSS rppd w=2u l=2.9u ; 400 ohm, 0.38 V swing

.ends
