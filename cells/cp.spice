.subckt cp UP UPB DN DNB HOLD HOLD_SEL0 HOLD_SEL1 VMIDL VMID VMIDH ICP0 ICP1 ICP2 IB_CP VCTRL VDD VSS
* bias
XMbias IB_CP IB_CP VDD VDD sg13_lv_pmos w=4u l=2u m=4 ; 20 uA unit diode, 4 fingers of 5 uA
XMtp vbt IB_CP VDD VDD sg13_lv_pmos w=4u l=2u m=4 ; 20 uA for the amplifier tails
XMtn vbt vbt VSS VSS sg13_lv_nmos w=2u l=1u ; tail mirror diode
XMcp vcn IB_CP VDD VDD sg13_lv_pmos w=4u l=2u m=4 ; 20 uA for the cascode gate
XMcn vcn vcn VSS VSS sg13_lv_nmos w=1u l=1u ; 0.60 V at tt, 0.18 to 0.20 V across the sinks

* code inverters
XMi0p icp0b ICP0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; static
XMi0n icp0b ICP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static
XMi1p icp1b ICP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; static
XMi1n icp1b ICP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static
XMi2p icp2b ICP2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; static
XMi2n icp2b ICP2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static

* pump reference, (6 + code) fingers of 5 uA into the sink diode
* Each finger is the unit diode's own finger, so Icp stays 22.5 unit currents at code 4 at
* every corner, and Icp R1 follows the unit current times rppd as VMID does.
XMr6 iref IB_CP VDD VDD sg13_lv_pmos w=4u l=2u m=6 ; 30 uA base, 270 uA of Icp
XMr1 s1 IB_CP VDD VDD sg13_lv_pmos w=4u l=2u m=1 ; 5 uA, 45 uA step
XMr2 s2 IB_CP VDD VDD sg13_lv_pmos w=4u l=2u m=2 ; 10 uA, 90 uA step
XMr4 s4 IB_CP VDD VDD sg13_lv_pmos w=4u l=2u m=4 ; 20 uA, 180 uA step
XMs1 iref icp0b s1 VDD sg13_lv_pmos w=1u l=0.13u ; code switch
XMs2 iref icp1b s2 VDD sg13_lv_pmos w=1u l=0.13u ; code switch
XMs4 iref icp2b s4 VDD sg13_lv_pmos w=1u l=0.13u ; code switch
XMnr nr iref VSS VSS sg13_lv_nmos w=4u l=1u m=6 ; sink reference, 50 uA at code 4
XMnrc iref vcn nr VSS sg13_lv_nmos w=4u l=0.5u m=3 ; cascode, closes the diode loop at its drain

* main source, sink and steering pairs
* Sink, cascode and switch need about 0.34 V at tt, so the cascode runs in triode below
* VCTRL 0.40 V, and at ss_hot over the whole window. The replica has the same stack, so
* UP still follows DN there, and Icp falls by 4.6 % at most.
XMup sp vbp VDD VDD sg13_lv_pmos w=4u l=1u m=72 ; 9 x replica, 0.30 V across it at VCTRL 0.80 V at tt
XMdn snc iref VSS VSS sg13_lv_nmos w=4u l=1u m=54 ; 9 x reference, 450 uA at code 4
XMdnc sn vcn snc VSS sg13_lv_nmos w=4u l=0.5u m=27 ; cascode, saturated above VCTRL 0.40 V at tt
XMpo VCTRL gupon sp VDD sg13_lv_pmos w=18u l=0.13u ng=9 ; 9 x replica switch
XMpd dump gupdump sp VDD sg13_lv_pmos w=18u l=0.13u ng=9 ; same as the output side
XMno VCTRL gdnon sn VSS sg13_lv_nmos w=18u l=0.13u ng=9 ; 9 x replica switch
XMnd dump gdndump sn VSS sg13_lv_nmos w=18u l=0.13u ng=9 ; same as the output side

* replica branch with both switches on
XMrp xp vbp VDD VDD sg13_lv_pmos w=4u l=1u m=8 ; one ninth of the source
XMrps x VSS xp VDD sg13_lv_pmos w=2u l=0.13u ; one finger of the output switch
XMrns x VDD xn VSS sg13_lv_nmos w=2u l=0.13u ; one finger of the output switch
XMrnc xn vcn xnc VSS sg13_lv_nmos w=4u l=0.5u m=3 ; one ninth of the cascode
XMrn xnc iref VSS VSS sg13_lv_nmos w=4u l=1u m=6 ; one ninth of the sink

* matching amplifier, drives the source gates until the replica node equals VCTRL
* the output is folded through mirrors, because a plain pair cannot pull the gates
* below its own tail node when VCTRL sits at 0.8 V
XMa1 a1 x ta VSS sg13_lv_nmos w=8u l=0.5u ; weak inversion, works down to 0.3 V input
XMa2 a2 VCTRL ta VSS sg13_lv_nmos w=8u l=0.5u ; weak inversion, works down to 0.3 V input
XMat ta vbt VSS VSS sg13_lv_nmos w=2u l=1u ; 20 uA tail
XMa3 a1 a1 VDD VDD sg13_lv_pmos w=8u l=0.5u ; load diode, W/L 16 keeps a1 0.2 V above the tail at VCTRL 0.80 V
XMa4 a2 a2 VDD VDD sg13_lv_pmos w=8u l=0.5u ; load diode, same as a3
XMa5 vbp a1 VDD VDD sg13_lv_pmos w=8u l=0.5u ; sources the x-side current, same as a3
XMa6 am a2 VDD VDD sg13_lv_pmos w=8u l=0.5u ; copies the VCTRL-side current, same as a4
XMa7 am am VSS VSS sg13_lv_nmos w=1u l=1u ; mirror diode
XMa8 vbp am VSS VSS sg13_lv_nmos w=1u l=1u ; sinks the VCTRL-side current
Xcm vbp x cap_cmim w=26u l=26u ; 1 pF miller cap around the replica source

* dump amplifier, unity-gain follower of VCTRL
XMb1 b1 VCTRL tb VSS sg13_lv_nmos w=20u l=0.5u ; weak inversion, works down to 0.3 V input
XMb2 dump dump tb VSS sg13_lv_nmos w=20u l=0.5u ; weak inversion, works down to 0.3 V input
XMb3 b1 b1 VDD VDD sg13_lv_pmos w=8u l=0.5u ; mirror load
XMb4 dump b1 VDD VDD sg13_lv_pmos w=8u l=0.5u ; mirror load
XMbt tb vbt VSS VSS sg13_lv_nmos w=2u l=1u m=8 ; 160 uA tail
Xcd dump VSS cap_cmim w=36u l=36u ; 2 pF holds the dump node through short pulses

* hold logic
XMh1p holdb HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ; drives four gating stages and three selects
XMh1n holdb HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drives four gating stages and three selects
XMh2p sel0b HOLD_SEL0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; static
XMh2n sel0b HOLD_SEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static
XMh3p sel1b HOLD_SEL1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; static
XMh3n sel1b HOLD_SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static

* level select: 00 VMID, 01 VMIDL, 1x VMIDH
XMm1p enmid1 holdb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; nor3, static
XMm2p enmid2 HOLD_SEL0 enmid1 VDD sg13_lv_pmos w=1.5u l=0.13u ; nor3, static
XMm3p enmid HOLD_SEL1 enmid2 VDD sg13_lv_pmos w=1.5u l=0.13u ; nor3, static
XMm1n enmid holdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor3, static
XMm2n enmid HOLD_SEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor3, static
XMm3n enmid HOLD_SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor3, static
XMm4p enmidb enmid VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; static
XMm4n enmidb enmid VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static
XMl1p enlo1 holdb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; nor3, static
XMl2p enlo2 sel0b enlo1 VDD sg13_lv_pmos w=1.5u l=0.13u ; nor3, static
XMl3p enlo HOLD_SEL1 enlo2 VDD sg13_lv_pmos w=1.5u l=0.13u ; nor3, static
XMl1n enlo holdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor3, static
XMl2n enlo sel0b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor3, static
XMl3n enlo HOLD_SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor3, static
XMl4p enlob enlo VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; static
XMl4n enlob enlo VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static
XMk1p enhi1 holdb VDD VDD sg13_lv_pmos w=1u l=0.13u ; nor2, static
XMk2p enhi sel1b enhi1 VDD sg13_lv_pmos w=1u l=0.13u ; nor2, static
XMk1n enhi holdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor2, static
XMk2n enhi sel1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; nor2, static
XMk3p enhib enhi VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; static
XMk3n enhib enhi VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static

* hold switches
XMtm1 VCTRL enmid VMID VSS sg13_lv_nmos w=8u l=0.13u ; with the pmos 0.2 to 0.5 kohm at tt, 3.8 kohm at worst
XMtm2 VCTRL enmidb VMID VDD sg13_lv_pmos w=16u l=0.13u ; twice the nmos for the lower hole mobility
XMtl1 VCTRL enlo VMIDL VSS sg13_lv_nmos w=8u l=0.13u ; with the pmos 0.2 to 0.5 kohm at tt, 3.8 kohm at worst
XMtl2 VCTRL enlob VMIDL VDD sg13_lv_pmos w=16u l=0.13u ; twice the nmos for the lower hole mobility
XMth1 VCTRL enhi VMIDH VSS sg13_lv_nmos w=8u l=0.13u ; with the pmos 0.2 to 0.5 kohm at tt, 3.8 kohm at worst
XMth2 VCTRL enhib VMIDH VDD sg13_lv_pmos w=16u l=0.13u ; twice the nmos for the lower hole mobility

* steering gates, one stage each from the detector's aligned pairs; hold parks both currents in the dump
XMg1p gupon UP VDD VDD sg13_lv_pmos w=1u l=0.13u ; nand2
XMg2p gupon holdb VDD VDD sg13_lv_pmos w=1u l=0.13u ; nand2
XMg1n gupon UP g1 VSS sg13_lv_nmos w=2u l=0.13u ; nand2, series pair
XMg2n g1 holdb VSS VSS sg13_lv_nmos w=2u l=0.13u ; nand2, series pair
XMg3p g3 UPB VDD VDD sg13_lv_pmos w=4u l=0.13u ; nor2, series pair
XMg4p gupdump HOLD g3 VDD sg13_lv_pmos w=4u l=0.13u ; nor2, series pair
XMg3n gupdump UPB VSS VSS sg13_lv_nmos w=1u l=0.13u ; nor2
XMg4n gupdump HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ; nor2
XMg5p g5 DNB VDD VDD sg13_lv_pmos w=4u l=0.13u ; nor2, series pair
XMg6p gdnon HOLD g5 VDD sg13_lv_pmos w=4u l=0.13u ; nor2, series pair
XMg5n gdnon DNB VSS VSS sg13_lv_nmos w=1u l=0.13u ; nor2
XMg6n gdnon HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ; nor2
XMg7p gdndump DN VDD VDD sg13_lv_pmos w=1u l=0.13u ; nand2
XMg8p gdndump holdb VDD VDD sg13_lv_pmos w=1u l=0.13u ; nand2
XMg7n gdndump DN g7 VSS sg13_lv_nmos w=2u l=0.13u ; nand2, series pair
XMg8n g7 holdb VSS VSS sg13_lv_nmos w=2u l=0.13u ; nand2, series pair
.ends cp
