.subckt bias_ref EN IB_CP IB_VCO0 IB_VCO1 IB_VCO2 IB_VCO3 IB_BUF IB_DIV IB_MON VMIDL VMID VMIDH VVAR VG2 VREFR VDD VSS
* enable
XMenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; static
XMenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; static

* ptat loop, weak inversion, 8:1
XMpa pa nb VDD VDD sg13_lv_pmos w=8u l=2u ; long for matching
XMpac na pcore pa VDD sg13_lv_pmos w=8u l=1u ; cascode, supply rejection
XMpb pb nb VDD VDD sg13_lv_pmos w=8u l=2u ; long for matching
XMpbc nb pcore pb VDD sg13_lv_pmos w=8u l=1u ; cascode, diode loop closed at its drain
XMn1 n1d na VSS VSS sg13_lv_nmos w=8u l=1u ; weak inversion at 7 uA
XMn1c na ncore n1d VSS sg13_lv_nmos w=8u l=1u ; cascode, diode loop closed at its drain
XMn2 n2d na ns VSS sg13_lv_nmos w=8u l=1u m=8 ; 8 x n1
XMn2c nb ncore n2d VSS sg13_lv_nmos w=8u l=1u m=8 ; cascode, supply rejection
Xr1 ns VSS VSS rppd w=1u l=51.3u ; 13.2 kohm, sets the ptat share

* cascode gates
XMk1 pcore na VSS VSS sg13_lv_nmos w=8u l=1u ; 7 uA copy of n1
XMk2 pcore pcore VDD VDD sg13_lv_pmos w=2u l=2u ; about VDD - 0.7 V
XMk3 kc nb VDD VDD sg13_lv_pmos w=8u l=2u ; 7 uA
XMk4 ncas pcore kc VDD sg13_lv_pmos w=8u l=1u ; cascode
XMk5 ncas ncas VSS VSS sg13_lv_nmos w=0.5u l=2u ; about 0.62 V, 0.2 V across each sink
* The loop's own cascodes get a lower gate than the sinks' because ncas reaches 0.77 V at ss_hot,
* which puts n2c in triode and lets the ptat current follow VDD (17 %/V, about 3 %/V with ncore).
XMk6 kd nb VDD VDD sg13_lv_pmos w=8u l=2u ; 7 uA
XMk7 ncore pcore kd VDD sg13_lv_pmos w=8u l=1u ; cascode
XMk8 ncore ncore VSS VSS sg13_lv_nmos w=1u l=2u ; twice the width of k5, 0.08 to 0.17 V below ncas

* ctat branch, gate-source voltage of n3 across r2
XMpc pc nb VDD VDD sg13_lv_pmos w=8u l=2u ; ptat copy biases n3
XMpcc nd pcore pc VDD sg13_lv_pmos w=8u l=1u ; cascode
XMn3 nd nc VSS VSS sg13_lv_nmos w=8u l=1u ; same density as n1
XMn4 nctat nd nc VSS sg13_lv_nmos w=4u l=1u ; follower closes the loop
XMpd pd nctat VDD VDD sg13_lv_pmos w=8u l=1u ; ctat reference
XMpdc nctat pcore pd VDD sg13_lv_pmos w=8u l=1u ; cascode, diode loop closed at its drain
Xr2 nc VSS VSS rppd w=1u l=69u ; 17.8 kohm, sets the ctat share

* start-up, released once na rises
XMsp start enb VDD VDD sg13_lv_pmos w=0.5u l=40u ; under 1 uA pull-up
XMsd start na VSS VSS sg13_lv_nmos w=4u l=0.5u ; holds start low while the loop runs
XMst nb start na VSS sg13_lv_nmos w=0.5u l=0.5u ; kicks current into both loop branches
XMsx start enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; parks the kick when disabled
* With EN rising on a steady supply at ss and -40 C, na charges while the loop cascodes are
* still off and holds the kick low. A weak pull-up keeps ncore above zero to avoid that state.
XMsc ncore enb VDD VDD sg13_lv_pmos w=0.5u l=40u ; under 1 uA against k6's 7 uA

* shutdown
XMx1 nb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; ptat gates to VDD
XMx2 na enb VSS VSS sg13_lv_nmos w=1u l=0.13u ; ptat gates to VSS
XMx3 nd enb VSS VSS sg13_lv_nmos w=1u l=0.13u ; ctat follower off
XMx4 nctat EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; ctat gates to VDD
XMx5 unit enb VSS VSS sg13_lv_nmos w=1u l=0.13u ; every sink off
XMx6 pbias EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; voltage sources off
XMx7 pcas EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; voltage sources off
XMx8 pcore EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; cascodes off
XMx9 ncas enb VSS VSS sg13_lv_nmos w=1u l=0.13u ; cascodes off
XMx10 ncore enb VSS VSS sg13_lv_nmos w=1u l=0.13u ; cascodes off
XMx11 bgo EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; rail reference off

* unit current, ptat plus ctat
XMs1 s1 nb VDD VDD sg13_lv_pmos w=8u l=2u ; ptat share
XMs1c unit pcore s1 VDD sg13_lv_pmos w=8u l=1u ; cascode
XMs2 s2 nctat VDD VDD sg13_lv_pmos w=8u l=1u ; ctat share
XMs2c unit pcore s2 VDD sg13_lv_pmos w=8u l=1u ; cascode
XMu uc unit VSS VSS sg13_lv_nmos w=4u l=2u ; unit reference
XMuc unit ncas uc VSS sg13_lv_nmos w=8u l=1u ; cascode, diode loop closed at its drain

* sinks, each a copy of the unit reference and its cascode
XMcp1 cpc unit VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMcp2 IB_CP ncas cpc VSS sg13_lv_nmos w=8u l=1u ; cascode
XMvco01 vco0c unit VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMvco02 IB_VCO0 ncas vco0c VSS sg13_lv_nmos w=8u l=1u ; cascode
XMvco11 vco1c unit VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMvco12 IB_VCO1 ncas vco1c VSS sg13_lv_nmos w=8u l=1u ; cascode
XMvco21 vco2c unit VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMvco22 IB_VCO2 ncas vco2c VSS sg13_lv_nmos w=8u l=1u ; cascode
XMvco31 vco3c unit VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMvco32 IB_VCO3 ncas vco3c VSS sg13_lv_nmos w=8u l=1u ; cascode
XMbuf1 bufc unit VSS VSS sg13_lv_nmos w=4u l=2u m=16 ; 16 units
XMbuf2 IB_BUF ncas bufc VSS sg13_lv_nmos w=8u l=1u m=16 ; cascode
XMdiv1 divc unit VSS VSS sg13_lv_nmos w=4u l=2u m=5 ; 5 units
XMdiv2 IB_DIV ncas divc VSS sg13_lv_nmos w=8u l=1u m=5 ; cascode
XMmon1 monc unit VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMmon2 IB_MON ncas monc VSS sg13_lv_nmos w=8u l=1u ; cascode

* pmos unit and cascode gate for the voltage sources
XMpu1 puc unit VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMpu2 pbias ncas puc VSS sg13_lv_nmos w=8u l=1u ; cascode
XMpr prc pbias VDD VDD sg13_lv_pmos w=8u l=1u ; reference of the voltage sources, 0.15 V across it
XMprc pbias pcas prc VDD sg13_lv_pmos w=16u l=1u ; cascode, diode loop closed at its drain
XMcu1 cuc unit VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMcu2 pcas ncas cuc VSS sg13_lv_nmos w=8u l=1u ; cascode
XMcd pcas pcas VDD VDD sg13_lv_pmos w=4u l=1u ; about VDD - 0.7 V

* bias voltages, each (units x 20 uA) x one resistor
XMlo1 slo pbias VDD VDD sg13_lv_pmos w=8u l=1u m=4 ; 4 units, low source impedance for the hold switch
XMlo2 VMIDL pcas slo VDD sg13_lv_pmos w=16u l=1u m=4 ; cascode
Xrlo VMIDL VSS VSS rppd w=1u l=20.0u ; 5.21 kohm, 0.42 V
Xclo VMIDL VSS cap_cmim w=58u l=58u ; 5 pF
XMmid1 smid pbias VDD VDD sg13_lv_pmos w=8u l=1u m=4 ; 4 units, low source impedance for the hold switch
XMmid2 VMID pcas smid VDD sg13_lv_pmos w=16u l=1u m=4 ; cascode
Xrmid VMID VSS VSS rppd w=1u l=26.35u ; 6.84 kohm, 0.55 V
Xcmid VMID VSS cap_cmim w=58u l=58u ; 5 pF
XMhi1 shi pbias VDD VDD sg13_lv_pmos w=8u l=1u m=4 ; 4 units, low source impedance for the hold switch
XMhi2 VMIDH pcas shi VDD sg13_lv_pmos w=16u l=1u m=4 ; cascode
Xrhi VMIDH VSS VSS rppd w=1u l=31.3u ; 8.11 kohm, 0.65 V
Xchi VMIDH VSS cap_cmim w=58u l=58u ; 5 pF
* varactor and gate bias
* VVAR is a PMOS follower above an NMOS diode and VG2 a PMOS diode. A gate-source
* drop moves little with the unit current, and the pull-ups run in weak inversion
* so that they stay saturated with 0.1 V across them at 1.14 V.
* The sink's gates are filtered because unit and ncas follow VDD above 1 MHz.
Xrpf1 unit unitquiet VSS rppd w=0.5u l=190u ; 100 kohm
Xcpf1 unitquiet VSS cap_cmim w=36u l=36u ; 2 pF, 0.8 MHz corner
Xrpf2 ncas ncasquiet VSS rppd w=0.5u l=190u ; 100 kohm
Xcpf2 ncasquiet VSS cap_cmim w=36u l=36u ; 2 pF
XMpr1 prs unitquiet VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMpr2 pullgate ncasquiet prs VSS sg13_lv_nmos w=8u l=1u ; cascode
XMpr3 pullgate pullgate VDD VDD sg13_lv_pmos w=240u l=6u ng=24 ; 0.08 uA/um, weak inversion, long for low gds
Xcpr pullgate VDD cap_cmim w=26u l=26u ; 1 pF, holds the pull-ups' gates to VDD
XMvr1 varref pullgate VDD VDD sg13_lv_pmos w=240u l=6u ng=24 ; 1 unit
XMvr2 varref varref VSS VSS sg13_lv_nmos w=40u l=1u ; diode, 0.5 uA/um
Xrvq varref varquiet VSS rppd w=0.5u l=95u ; 50 kohm
Xcvq varquiet VSS cap_cmim w=36u l=36u ; 2 pF, 1.6 MHz corner
* VVAR's pull-ups take their gate from a copy of the diode whose drain is held near VVAR by a
* PMOS on varquiet, so its drain-source voltage follows VDD like theirs. With the drain at
* VDD - 0.43 V instead, the pull-ups' output conductance carried 5.5 %/V of VDD into their
* current at ss_hot. The copy's drain sits 28 mV above VVAR at ss_hot and 36 mV below at ss,
* 1.14 V, -40 C, and a narrower XMpv4 overcorrects.
XMpv1 pvs unitquiet VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMpv2 pullvar ncasquiet pvs VSS sg13_lv_nmos w=8u l=1u ; cascode
XMpv3 varcopy pullvar VDD VDD sg13_lv_pmos w=240u l=6u ng=24 ; copy of the pull-ups
XMpv4 pullvar varquiet varcopy varcopy sg13_lv_pmos w=3u l=0.5u ; 6.7 uA/um, diode loop closed at its drain
Xcpv pullvar VDD cap_cmim w=26u l=26u ; 1 pF
XMvar1 VVAR pullvar VDD VDD sg13_lv_pmos w=240u l=6u ng=24 m=4 ; 4 units
XMvar2 VSS varquiet VVAR VVAR sg13_lv_pmos w=32u l=0.5u ; follower
* The cores' gate feeds couple about 2.2 pF from the drains, which sit on VDD, into VVAR.
* Inverted MOS capacitors hold VVAR and VG2 from about 0.5 MHz up, where the follower and the
* diode lose their hold.
XMcvar VSS VVAR VSS VSS sg13_lv_nmos w=10u l=5u m=320 ; 16,000 um2 at 12.4 fF/um2, 200 pF, 90 times the coupling
XMg21 VG2 pullgate VDD VDD sg13_lv_pmos w=240u l=6u ng=24 m=2 ; 2 units
XMg22 VSS VSS VG2 VG2 sg13_lv_pmos w=4u l=1u ; diode, 10 uA/um
XMcg2 VSS VG2 VSS VSS sg13_lv_nmos w=10u l=5u m=80 ; 4,000 um2, 50 pF

* rail reference, emitter voltages of substrate pnps in rppd ratios
* A gate-source voltage moves 9 % and the weak-inversion ptat loop 8 % with the process, so
* both shares come from the pnps: 1 and 8 in parallel at equal currents give the ptat share
* across rbg1, and the emitter voltage across each rbg2 and rbg3 the ctat share. The pair senses
* three quarters of each emitter voltage, which leaves its tail 0.26 V or more at 125 C and
* 0.27 V across it at -40 C.
XMba bgo bgsa bgt VSS sg13_lv_nmos w=24u l=1u
XMbb bgd bgsb bgt VSS sg13_lv_nmos w=24u l=1u
XMbt bgt unit VSS VSS sg13_lv_nmos w=4u l=2u ; 1 unit
XMbla bgo bgd VDD VDD sg13_lv_pmos w=16u l=0.5u
XMblb bgd bgd VDD VDD sg13_lv_pmos w=16u l=0.5u
Xcbg bgo VDD cap_cmim w=52u l=52u ; 4 pF, dominant pole, damps the start at ss and -40 C
XMbpa bga bgo VDD VDD sg13_lv_pmos w=16u l=2u
XMbpb bgb bgo VDD VDD sg13_lv_pmos w=16u l=2u
XQbga VSS VSS bga pnpMPA
Xrbg1 bgb bgq VSS rppd w=1u l=62u ; 16 kohm, 3.4 uA of ptat share
XQbgb VSS VSS bgq pnpMPA m=8
* Each emitter node carries 0.29 pF, which slows the branches' turn-on when the start-up
* releases them.
Xcwa bga VSS cap_cmim w=14u l=14u
Xcwb bgb VSS cap_cmim w=14u l=14u
Xcwq bgq VSS cap_cmim w=14u l=14u
Xrbg2a bga bgsa VSS rppd w=1u l=155u ; 160 kohm in all, sets the ctat share
Xrbg3a bgsa VSS VSS rppd w=1u l=465u
Xrbg2b bgb bgsb VSS rppd w=1u l=155u
Xrbg3b bgsb VSS VSS rppd w=1u l=465u
XMbpo rs1 bgo VDD VDD sg13_lv_pmos w=16u l=2u ; copy of one branch
Xrref rs1 VSS VSS rppd w=1u l=167u ; 43 kohm, 0.35 V
Xrrf rs1 VREFR VSS rppd w=0.5u l=95u ; 50 kohm
Xcrf VREFR VSS cap_cmim w=58u l=58u ; 5 pF, 0.6 MHz corner
* Both branches also rest at nearly zero current, where the pair is off. bgs rises and pulls
* bgo down while 3/8 of a branch's current is below 1.25 uA, a sixteenth of the unit,
* so the branches are let go at 3.3 uA against 7.3 to 9.1 uA in operation.
XMbs1 bgs pbias VDD VDD sg13_lv_pmos w=1u l=2u ; 1.25 uA
XMbsc bgn bgo VDD VDD sg13_lv_pmos w=4u l=2u ; a quarter of a branch
XMbsd bgn bgn VSS VSS sg13_lv_nmos w=1u l=1u
XMbs2 bgs bgn VSS VSS sg13_lv_nmos w=1.5u l=1u
XMbs3 bgo bgs VSS VSS sg13_lv_nmos w=0.5u l=4u
XMbs4 bgs enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends bias_ref
