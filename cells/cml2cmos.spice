.subckt cml2cmos INP INN OUT VDD VSS

* self bias
Xrbias VDD bias_n VSS rppd w=0.5u l=64u ; about 25 uA from the supply
XMref bias_n bias_n VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; reference finger for the tail
XMtail tail bias_n VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 ; 4 fingers, about 100 uA

* input pair with diode loads
XMinp left INP tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; switches fully at 0.15 V a side
XMinn right INN tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; switches fully at 0.15 V a side
XMloadl left left VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; low impedance, keeps the input stage fast
XMloadr right right VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; low impedance, keeps the input stage fast

* push-pull output stage
XMup swing right VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; unity mirror of the right load
XMleft mirror left VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; unity mirror of the left load
XMdiode mirror mirror VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; matches the pull-down to the pull-up
XMdown swing mirror VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; unity mirror

* output inverter
XMon OUT swing VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives a flip-flop clock pin in 30 ps
XMop OUT swing VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nmos for a centred trip point

.ends
