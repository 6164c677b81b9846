.subckt retime D CKP CKN QP QN IB VDD VSS

* bias
XMbias IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; shared 20 uA unit diode
XMcopyt tref IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; one unit for the tail reference
XMtref tref tref VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; tail mirror diode

* clock gate bias
* The clock pairs have tails, because the clock's common mode hangs from VDD and passes the
* couplers. Tail-less clock devices turned that supply ripple into latch current and delay.
XMcopyg replica IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; one unit for the replica
XMreplica replica replica foot VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ; 25 uA/um, near a clock device at balance
Xrfoot foot VSS VSS rppd w=0.5u l=19u ; 10 kohm, 0.2 V across each tail
Xrckp replica gate_p VSS rppd w=0.5u l=38u ; 20 kohm, 2 ns with the coupling cap
Xrckn replica gate_n VSS rppd w=0.5u l=38u ; 20 kohm, 2 ns with the coupling cap
Xcckp CKP gate_p cap_cmim w=8u l=8u ; 0.1 pF, five times the gate load
Xcckn CKN gate_n cap_cmim w=8u l=8u ; 0.1 pF, five times the gate load

* data complement
XMinvn data_n D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; only sets the other data gate
XMinvp data_n D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos

* master latch, tracks while CKN is high
XMt1 tail1 tref VSS VSS sg13_lv_nmos w=2u l=0.5u m=8 ; 160 uA, about 140 uA at 0.2 V
XMck1t track1 gate_n tail1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; 23 uA/um at balance
XMck1h hold1 gate_p tail1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; 23 uA/um at balance
XMd1p master_n D track1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; full cmos data swing, small is enough
XMd1n master_p data_n track1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; full cmos data swing, small is enough
XMx1p master_n master_p hold1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; loop gain above 1.5 in hold
XMx1n master_p master_n hold1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; loop gain above 1.5 in hold
Xr1p VDD master_p VSS rppd w=1u l=10.1u ; 2.7 kohm, 0.37 V swing
Xr1n VDD master_n VSS rppd w=1u l=10.1u ; 2.7 kohm, 0.37 V swing

* slave latch, tracks while CKP is high
XMt2 tail2 tref VSS VSS sg13_lv_nmos w=2u l=0.5u m=8 ; same as the master
XMck2t track2 gate_p tail2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; same as the master
XMck2h hold2 gate_n tail2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; same as the master
XMd2p QN master_p track2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; fast clock to output
XMd2n QP master_n track2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; fast clock to output
XMx2p QN QP hold2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; loop gain above 1.5 in hold
XMx2n QP QN hold2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; loop gain above 1.5 in hold
Xr2p VDD QP VSS rppd w=1u l=10.1u ; same as the master
Xr2n VDD QN VSS rppd w=1u l=10.1u ; same as the master

.ends
