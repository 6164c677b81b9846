.subckt retime D CKP CKN QP QN IB VDD VSS

* clock bias
* The latches use the tail-less clock pairs of div2_cml, with ac coupled gates biased from a replica.
XMbias IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; shared 20 uA unit diode
XMcopy replica IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; one unit for the replica
XMreplica replica replica VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; 10 uA/um, low bias for the 1 GHz swing
Xrckp replica gate_p VSS rppd w=0.5u l=38u ; 20 kohm, 2 ns with the coupling cap
Xrckn replica gate_n VSS rppd w=0.5u l=38u ; 20 kohm, 2 ns with the coupling cap
Xcckp CKP gate_p cap_cmim w=8u l=8u ; 0.1 pF, five times the gate load
Xcckn CKN gate_n cap_cmim w=8u l=8u ; 0.1 pF, five times the gate load

* data complement
XMinvn data_n D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; only sets the other data gate
XMinvp data_n D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos

* master latch, tracks while CKN is high
XMck1t track1 gate_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; 30 uA at balance, the clock swing sets the peak
XMck1h hold1 gate_p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; 30 uA at balance, the clock swing sets the peak
XMd1p master_n D track1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; full cmos data swing, small is enough
XMd1n master_p data_n track1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; full cmos data swing, small is enough
XMx1p master_n master_p hold1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; loop gain above 1.5 in hold
XMx1n master_p master_n hold1 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; loop gain above 1.5 in hold
Xr1p VDD master_p VSS rppd w=1u l=7.5u ; 2 kohm, 0.4 V swing
Xr1n VDD master_n VSS rppd w=1u l=7.5u ; 2 kohm, 0.4 V swing

* slave latch, tracks while CKP is high
XMck2t track2 gate_p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; same as the master
XMck2h hold2 gate_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; same as the master
XMd2p QN master_p track2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; fast clock to output
XMd2n QP master_n track2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; fast clock to output
XMx2p QN QP hold2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; loop gain above 1.5 in hold
XMx2n QP QN hold2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; loop gain above 1.5 in hold
Xr2p VDD QP VSS rppd w=1u l=7.5u ; 2 kohm, 0.4 V swing
Xr2n VDD QN VSS rppd w=1u l=7.5u ; 2 kohm, 0.4 V swing

.ends
