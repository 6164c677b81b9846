.subckt div8_tspc CK RSTB Q2 Q4 Q8 VDD VSS

* first stage, 1 GHz
XMa1p upper1 toggle1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos, weak pmos
XMa1c sense1 CK upper1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the series pmos
XMa1n sense1 toggle1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum for 0.1 mA
XMb1p charge1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge in half a 1 GHz cycle
XMb1n charge1 sense1 lower1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked pair, twice the minimum
XMb1c lower1 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked pair, twice the minimum
XMc1p toggle1 charge1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos, weak pmos
XMc1c toggle1 CK drop1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; three in series, so twice the minimum
XMc1n drop1 charge1 foot1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; three in series, so twice the minimum
XMc1r foot1 RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; opens the pull-down in reset
XMc1s toggle1 RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the toggle node high in reset
XMq1n Q2 toggle1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives the next stage clock
XMq1p Q2 toggle1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos

* second stage
XMa2p upper2 toggle2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos, weak pmos
XMa2c sense2 Q2 upper2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the series pmos
XMa2n sense2 toggle2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum for 0.1 mA
XMb2p charge2 Q2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge in half a 1 GHz cycle
XMb2n charge2 sense2 lower2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked pair, twice the minimum
XMb2c lower2 Q2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked pair, twice the minimum
XMc2p toggle2 charge2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos, weak pmos
XMc2c toggle2 Q2 drop2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; three in series, so twice the minimum
XMc2n drop2 charge2 foot2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; three in series, so twice the minimum
XMc2r foot2 RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; opens the pull-down in reset
XMc2s toggle2 RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the toggle node high in reset
XMq2n Q4 toggle2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives the next stage clock
XMq2p Q4 toggle2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos

* third stage
XMa3p upper3 toggle3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos, weak pmos
XMa3c sense3 Q4 upper3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; same as the series pmos
XMa3n sense3 toggle3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum for 0.1 mA
XMb3p charge3 Q4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; precharge in half a 1 GHz cycle
XMb3n charge3 sense3 lower3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked pair, twice the minimum
XMb3c lower3 Q4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked pair, twice the minimum
XMc3p toggle3 charge3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos, weak pmos
XMc3c toggle3 Q4 drop3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; three in series, so twice the minimum
XMc3n drop3 charge3 foot3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; three in series, so twice the minimum
XMc3r foot3 RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; opens the pull-down in reset
XMc3s toggle3 RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the toggle node high in reset
XMq3n Q8 toggle3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives the next stage clock
XMq3p Q8 toggle3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos

.ends
