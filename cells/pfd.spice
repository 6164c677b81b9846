.subckt pfd REF_CK FB_CK UP UPB DN DNB VDD VSS
* flip-flops
Xffup REF_CK rst upq upqb VDD VSS pfd_ff
Xffdn FB_CK rst dnq dnqb VDD VSS pfd_ff

* reset timer
* Q stays high for about 790 ps at tt, and each output rises only after a blanking delay of 17
* kit inverters. The pulse is the loop less the delay, so their gate delays cancel to first order
* and the RC ramp and the detector's trip set what is left.
Xqtu qtu upqb VDD VSS sg13g2_inv_1 ; keeps the timer gate's kick off Q, which moved the early side's delay by 2 ps in 40
Xqtd qtd dnqb VDD VSS sg13g2_inv_1 ; same as qtu
Xboth0 bothb qtu qtd VDD VSS sg13g2_nand2_1 ; both flip-flops set
Xboth1 both bothb VDD VSS sg13g2_inv_1 ; drives 4 um of timer gates
XMtp ramp both VDD VDD sg13_lv_pmos w=2u l=0.13u ; 1.06 kohm, brings the ramp back over 0.6 V 105 ps after both falls at tt
Xrt ramp rampr VSS rppd w=0.5u l=11u ; 5.73 kohm at tt, with the switch and about 45 fF the ramp falls at 270 ps
XMtn rampr both VSS VSS sg13_lv_nmos w=2u l=0.13u ; 0.37 kohm at tt, 6 % of the resistor
XMtc VSS ramp VSS VSS sg13_lv_nmos w=2u l=1.5u ; 37 fF at 0.8 V; thin oxide is 5 % smaller at ss, where rppd is 12 % larger, so RC moves +5.7 and -5.4 % at ss_hot and ff_cold
XMdp det ramp VDD VDD sg13_lv_pmos w=0.4u l=0.13u ; 0.4 against 2 puts the trip near the nmos threshold, which ends the ramp early where thresholds are high
XMdn det ramp VSS VSS sg13_lv_nmos w=2u l=0.13u ; same as dp
XMdf ramp det VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; positive feedback, snaps the ramp once det rises
XMd2p detb det VDD VDD sg13_lv_pmos w=1u l=0.13u ; fanout 3 into the driver
XMd2n detb det VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; same as d2p
XMd3p rst detb VDD VDD sg13_lv_pmos w=3u l=0.13u ; RST loads 16 um of gate, 8 um a flip-flop
XMd3n rst detb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; same as d3p

* up outputs
* UPB's path has one stage more than UP's. Its gates are light and fast, and UP's gate is sized
* to match it, which keeps every output node settled well inside a 200 ps pulse.
Xupd upqb upd VDD VSS pfd_blank
Xupc1 upc1 upq upd VDD VSS sg13g2_nand2_2 ; UPB's gate, drives an inv_2 only
Xupc2 upc2 upc1 VDD VSS sg13g2_inv_2 ; drives the UPB inv_4
XMupa upg upq VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; sets UP's fall, 1.5 aligns it with UPB's rise within 3 ps
XMupb upg upd VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; same as upa
XMupc upg upq upgs VSS sg13_lv_nmos w=1.1u l=0.13u ; sets UP's rise, 1.1 aligns it with UPB's fall within 3 ps
XMupd upgs upd VSS VSS sg13_lv_nmos w=1.1u l=0.13u ; same as upc
Xupo UP upg VDD VSS sg13g2_inv_4 ; drives the pump's gating stage
Xupbo UPB upc2 VDD VSS sg13g2_inv_4 ; same as UP
Xupk1 UP UPB VDD VSS sg13g2_inv_1 ; crossing aligner
Xupk2 UPB UP VDD VSS sg13g2_inv_1 ; crossing aligner

* down outputs
Xdnd dnqb dnd VDD VSS pfd_blank
Xdnc1 dnc1 dnq dnd VDD VSS sg13g2_nand2_2 ; as on the up side
Xdnc2 dnc2 dnc1 VDD VSS sg13g2_inv_2 ; as on the up side
XMdna dng dnq VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; as on the up side
XMdnb dng dnd VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; as on the up side
XMdnc dng dnq dngs VSS sg13_lv_nmos w=1.1u l=0.13u ; as on the up side
XMdnd dngs dnd VSS VSS sg13_lv_nmos w=1.1u l=0.13u ; as on the up side
Xdno DN dng VDD VSS sg13g2_inv_4 ; drives the pump's gating stage
Xdnbo DNB dnc2 VDD VSS sg13g2_inv_4 ; same as DN
Xdnk1 DN DNB VDD VSS sg13g2_inv_1 ; crossing aligner
Xdnk2 DNB DN VDD VSS sg13g2_inv_1 ; crossing aligner
.ends pfd

* D high, set on CK's rising edge, cleared while RST is high
.subckt pfd_ff CK RST Q QB VDD VSS
* clock
XMc1p ckb CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ; 1.86 um on CK, the kit flip-flop's clock pin
XMc1n ckb CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; same as c1p
XMc2p cki ckb VDD VDD sg13_lv_pmos w=2u l=0.13u ; 3 um drives the set gate and the next stage, 3.6 um
XMc2n cki ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ; same as c2p
XMc3p ckdb cki VDD VDD sg13_lv_pmos w=0.64u l=0.13u ; the master sees CK fall two stages after the set gate, so X stays high while M rises
XMc3n ckdb cki VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; same as c3p
XMc4p ckd ckdb VDD VDD sg13_lv_pmos w=0.84u l=0.13u ; same as c3p
XMc4n ckd ckdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; same as c3p

* master, M = not (RST or (ckd and MB))
XMm1 m RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; M has the whole reset pulse, 300 ps or more, to fall
XMm2 m ckd m1 VSS sg13_lv_nmos w=0.84u l=0.13u ; holds M low while CK is high
XMm3 m1 mb VSS VSS sg13_lv_nmos w=0.84u l=0.13u ; same as m2
XMm4 m2 RST VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; series pair, rises in a CK low phase of 4 ns
XMm5 m ckd m2 VDD sg13_lv_pmos w=1.5u l=0.13u ; same as m4
XMm6 m mb m2 VDD sg13_lv_pmos w=1.5u l=0.13u ; keeper while CK is high
XMm7 mb m VDD VDD sg13_lv_pmos w=0.64u l=0.13u ; static
XMm8 mb m VSS VSS sg13_lv_nmos w=0.42u l=0.13u ; static

* set, X = not (cki and M)
XMx1 x cki x1 VSS sg13_lv_nmos w=1.5u l=0.13u ; series pair, as strong as 0.75 um
XMx2 x1 m VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; same as x1
XMx3 x cki VDD VDD sg13_lv_pmos w=1u l=0.13u ; static
XMx4 x m VDD VDD sg13_lv_pmos w=1u l=0.13u ; static

* slave, Q = not (RST or (X and QB))
XMq1 Q RST VSS VSS sg13_lv_nmos w=2u l=0.13u ; clears Q in about 50 ps at tt
XMq2 Q x q1 VSS sg13_lv_nmos w=1u l=0.13u ; holds Q low
XMq3 q1 QB VSS VSS sg13_lv_nmos w=1u l=0.13u ; same as q2
XMq4 q2 RST VDD VDD sg13_lv_pmos w=4u l=0.13u ; series pair as strong as 2 um into 9 um of gate
XMq5 Q x q2 VDD sg13_lv_pmos w=4u l=0.13u ; same as q4
XMq6 Q QB q2 VDD sg13_lv_pmos w=1u l=0.13u ; keeper while X is high
XMq7 QB Q VDD VDD sg13_lv_pmos w=1.5u l=0.13u ; drives the blanking delay, the timer's inverter and the keeper, 5.7 um
XMq8 QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u ; same as q7
.ends pfd_ff

* leading-edge delay, 17 kit inverters from Q's complement
.subckt pfd_blank A Y VDD VSS
Xs1 s1 A VDD VSS sg13g2_inv_1
Xs2 s2 s1 VDD VSS sg13g2_inv_1
Xs3 s3 s2 VDD VSS sg13g2_inv_1
Xs4 s4 s3 VDD VSS sg13g2_inv_1
Xs5 s5 s4 VDD VSS sg13g2_inv_1
Xs6 s6 s5 VDD VSS sg13g2_inv_1
Xs7 s7 s6 VDD VSS sg13g2_inv_1
Xs8 s8 s7 VDD VSS sg13g2_inv_1
Xs9 s9 s8 VDD VSS sg13g2_inv_1
Xs10 s10 s9 VDD VSS sg13g2_inv_1
Xs11 s11 s10 VDD VSS sg13g2_inv_1
Xs12 s12 s11 VDD VSS sg13g2_inv_1
Xs13 s13 s12 VDD VSS sg13g2_inv_1
Xs14 s14 s13 VDD VSS sg13g2_inv_1
Xs15 s15 s14 VDD VSS sg13g2_inv_1
Xs16 s16 s15 VDD VSS sg13g2_inv_1
Xs17 Y s16 VDD VSS sg13g2_inv_1
.ends pfd_blank
