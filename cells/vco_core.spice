.subckt vco_core DP DN GP GN VTUNE VVAR B0 B1 B2 B3 IB EN VDD VSS

* cross-coupled pair
XM1 DP GP SOURCE VSS sg13_lv_nmos w=40u l=0.13u ng=20 ; 2 um fingers, 44 uA/um at the tails' 3.52 mA
XM2 DN GN SOURCE VSS sg13_lv_nmos w=40u l=0.13u ng=20 ; matches XM1

* gate coupling
Xc2p DP GN cap_cmim w=3.1u l=3.1u ; 15 fF, half the least value at which the doubled mode held at ff_cold band 0
Xc2n DN GP cap_cmim w=3.1u l=3.1u ; matches Xc2p

* adaptive tail
* The two tails share the pair's source node. Separate sources joined by 6 pF kept
* the same second harmonic there and started the ring from rest in the 135-degree
* mode near 8.5 GHz.
XM3 SOURCE TAILP VSS VSS sg13_lv_nmos w=88u l=0.5u ng=44 ; 44 times the diode, 1.76 mA
XM4 SOURCE TAILN VSS VSS sg13_lv_nmos w=88u l=0.5u ng=44 ; matches XM3
Xcfp DN TAILP cap_cmim w=2.6u l=2.6u ; 10 fF, about 2.5 % of the drain swing on a 0.37 pF tail gate
Xcfn DP TAILN cap_cmim w=2.6u l=2.6u ; matches Xcfp
Xrbp BIAS TAILP VSS rppd w=0.5u l=38u ; 20 kohm, slow against the period
Xrbn BIAS TAILN VSS rppd w=0.5u l=38u ; matches Xrbp

* tail reference
XMbias IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; 20 uA unit diode
XMmirror DIODE IB VDD VDD sg13_lv_pmos w=8u l=1u ng=2 ; two units, 40 uA
XMdiode DIODE DIODE VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; 20 uA/um, same density as the tails
Xrfilter DIODE BIAS VSS rppd w=0.5u l=76u ; 40 kohm
Xcfilter BIAS VSS cap_cmim w=36u l=36u ; 2 pF, 2 MHz corner

* enable
* Both switches shunt the reference when EN is low and carry nothing when it is high.
XMoff BIAS DISABLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; tail gates to VSS
XMstop IB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; mirror gate to VDD
XMinvp DISABLE EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; inverter
XMinvn DISABLE EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; inverter

* varactor, one floating pair
* Each device has its gate coupled to one drain and its channel to the other, so both
* terminals carry the drains' supply ripple. The gate feed is trimmed by .ac to 8.4 kohm,
* where both feeds settle in about 3 ns and the ripple across the device is least.
Xcvgp DP VARGP cap_cmim w=13.6u l=13.6u ; 280 fF, about 3.5 times the inverted device (78 fF)
Xcvgn DN VARGN cap_cmim w=13.6u l=13.6u ; matches Xcvgp
Xcvcp DP VARCP cap_cmim w=8.9u l=8.9u ; 120 fF, the larger part of the load on VTUNE
Xcvcn DN VARCN cap_cmim w=8.9u l=8.9u ; matches Xcvcp
Xrvgp VVAR VARGP VSS rppd w=0.5u l=16u ; 8.4 kohm with about 350 fF, 2.9 ns
Xrvgn VVAR VARGN VSS rppd w=0.5u l=16u ; matches Xrvgp
Xrvcp VTUNE VARCP VSS rppd w=0.5u l=38u ; 20 kohm with about 150 fF, 3.0 ns
Xrvcn VTUNE VARCN VSS rppd w=0.5u l=38u ; matches Xrvcp
XMvp VARCN VARGP VARCN VSS sg13_lv_nmos w=16u l=0.3u ng=8 rfmode=1 ; gate on the DP side, about 78 fF inverted
XMvn VARCP VARGN VARCP VSS sg13_lv_nmos w=16u l=0.3u ng=8 rfmode=1 ; matches XMvp

* fixed tank capacitance
Xcfix DP DN cap_cmim w=12.8u l=12.8u ; 249 fF, brings band 8 near 4 GHz

* band bank
* The switch nodes sit on a divider from the inverted bit, so an off switch rests at 0.55 of
* VDD and stays off under the swing, and an on switch has its full gate drive. At VDD the
* off nodes peaked above 1.6 V at ff_cold band 0. With an equal divider the transient's
* operating point failed at ss, 1.14 V, -40 C (band 3, VTUNE 0.80 V).
XMo0p OFF0 B0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; inverter
XMo0n OFF0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; inverter
XMo1p OFF1 B1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; inverter
XMo1n OFF1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; inverter
XMo2p OFF2 B2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; inverter
XMo2n OFF2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; inverter
XMo3p OFF3 B3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; inverter
XMo3n OFF3 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; inverter
Xcb0p DP BANK0P cap_cmim w=4.5u l=4.5u ; 31 fF, one band step
Xcb0n DN BANK0N cap_cmim w=4.5u l=4.5u ; 31 fF
XMb0 BANK0P B0 BANK0N VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; sized with its capacitor, width doubles a bit
Xrb0p BANK0P OFF0 VSS rppd w=0.5u l=95u ; 50 kohm
Xrd0p BANK0P VSS VSS rppd w=0.5u l=118u ; 60 kohm, 0.55 of OFF0
Xrb0n BANK0N OFF0 VSS rppd w=0.5u l=95u ; 50 kohm
Xrd0n BANK0N VSS VSS rppd w=0.5u l=118u ; 60 kohm, 0.55 of OFF0
Xcb1p DP BANK1P cap_cmim w=6.4u l=6.4u ; 62 fF
Xcb1n DN BANK1N cap_cmim w=6.4u l=6.4u ; 62 fF
XMb1 BANK1P B1 BANK1N VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; twice XMb0
Xrb1p BANK1P OFF1 VSS rppd w=0.5u l=95u ; 50 kohm
Xrd1p BANK1P VSS VSS rppd w=0.5u l=118u ; 60 kohm, 0.55 of OFF1
Xrb1n BANK1N OFF1 VSS rppd w=0.5u l=95u ; 50 kohm
Xrd1n BANK1N VSS VSS rppd w=0.5u l=118u ; 60 kohm, 0.55 of OFF1
Xcb2p DP BANK2P cap_cmim w=9.0u l=9.0u ; 124 fF
Xcb2n DN BANK2N cap_cmim w=9.0u l=9.0u ; 124 fF
XMb2 BANK2P B2 BANK2N VSS sg13_lv_nmos w=16u l=0.13u ng=8 ; twice XMb1
Xrb2p BANK2P OFF2 VSS rppd w=0.5u l=95u ; 50 kohm
Xrd2p BANK2P VSS VSS rppd w=0.5u l=118u ; 60 kohm, 0.55 of OFF2
Xrb2n BANK2N OFF2 VSS rppd w=0.5u l=95u ; 50 kohm
Xrd2n BANK2N VSS VSS rppd w=0.5u l=118u ; 60 kohm, 0.55 of OFF2
Xcb3p DP BANK3P cap_cmim w=12.5u l=12.5u ; 238 fF, trimmed for the switch parasitics
Xcb3n DN BANK3N cap_cmim w=12.5u l=12.5u ; matches Xcb3p
XMb3 BANK3P B3 BANK3N VSS sg13_lv_nmos w=32u l=0.13u ng=16 ; twice XMb2
Xrb3p BANK3P OFF3 VSS rppd w=0.5u l=95u ; 50 kohm
Xrd3p BANK3P VSS VSS rppd w=0.5u l=118u ; 60 kohm, 0.55 of OFF3
Xrb3n BANK3N OFF3 VSS rppd w=0.5u l=95u ; 50 kohm
Xrd3n BANK3N VSS VSS rppd w=0.5u l=118u ; 60 kohm, 0.55 of OFF3

* estimated wire load until layout
Cwdp DP VSS 15f
Cwdn DN VSS 15f
Cwgp GP VSS 15f
Cwgn GN VSS 15f
.ends vco_core
