.subckt div2_cml CKP CKN QP QN IB VDD VSS

* clock bias
* The clock pairs have no tail device. Their gates are ac coupled and biased from a replica,
* because a tail under the clock pair and the data pair does not fit in 1.2 V.
XMbias IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; shared 20 uA unit diode
XMcopy replica IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; one unit for the replica
XMreplica replica replica VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA/um, the clock devices' density
Xrckp replica gate_p VSS rppd w=0.5u l=38u ; 20 kohm, 3 ns with the coupling cap
Xrckn replica gate_n VSS rppd w=0.5u l=38u ; 20 kohm, 3 ns with the coupling cap
Xcckp CKP gate_p cap_cmim w=10u l=10u ; 0.15 pF, four times the gate load
Xcckn CKN gate_n cap_cmim w=10u l=10u ; 0.15 pF, four times the gate load

* master latch, tracks while CKN is high
* The cross pair is 1.75 times the data pair. With equal pairs the balanced state is stable under
* a large clock, and the divider only starts from a kick.
XMck1t track1 gate_n VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5 ; 0.2 mA at balance, 20 uA/um
XMck1h hold1 gate_p VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5 ; 0.2 mA at balance, 20 uA/um
XMd1p master_n QN track1 VSS sg13_lv_nmos w=6u l=0.13u ng=3 ; low vgs keeps the clock device saturated
XMd1n master_p QP track1 VSS sg13_lv_nmos w=6u l=0.13u ng=3 ; low vgs keeps the clock device saturated
XMx1p master_n master_p hold1 VSS sg13_lv_nmos w=10.5u l=0.13u ng=3 ; 1.75 times the data pair
XMx1n master_p master_n hold1 VSS sg13_lv_nmos w=10.5u l=0.13u ng=3 ; 1.75 times the data pair
Xr1p VDD master_p VSS rppd w=1u l=5.6u ; 1.5 kohm, 0.3 V swing at 0.2 mA
Xr1n VDD master_n VSS rppd w=1u l=5.6u ; 1.5 kohm, 0.3 V swing at 0.2 mA

* slave latch, tracks while CKP is high
XMck2t track2 gate_p VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5 ; same as the master
XMck2h hold2 gate_n VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5 ; same as the master
XMd2p QN master_p track2 VSS sg13_lv_nmos w=6u l=0.13u ng=3 ; same as the master
XMd2n QP master_n track2 VSS sg13_lv_nmos w=6u l=0.13u ng=3 ; same as the master
XMx2p QN QP hold2 VSS sg13_lv_nmos w=10.5u l=0.13u ng=3 ; same as the master
XMx2n QP QN hold2 VSS sg13_lv_nmos w=10.5u l=0.13u ng=3 ; same as the master
Xr2p VDD QP VSS rppd w=1u l=5.6u ; same as the master
Xr2n VDD QN VSS rppd w=1u l=5.6u ; same as the master

.ends
