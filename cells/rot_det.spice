.subckt rot_det PH0P PH0N PH1P PH1N PH2P PH2N RSTB ROT IB VDD VSS

* clock bias
* The latches use the tail-less clock pairs of div2_cml, with ac coupled gates biased from a replica.
XMbias IB IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; shared 20 uA unit diode
XMcopy replica IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; one unit for the replica
XMreplica replica replica VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA/um, as in the clock devices
Xrckp replica gate_p VSS rppd w=0.5u l=76u ; 40 kohm, 2 ns with the coupling cap
Xrckn replica gate_n VSS rppd w=0.5u l=76u ; 40 kohm, 2 ns with the coupling cap
Xcckp PH0P gate_p cap_cmim w=6u l=6u ; 55 fF, five times the gate load
Xcckn PH0N gate_n cap_cmim w=6u l=6u ; 55 fF, five times the gate load

* first sample, master
XMc1mt track1m gate_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA at balance, minimum load on PH0
XMc1mh hold1m gate_p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA at balance, minimum load on PH0
XMd1mp master1_n PH1P track1m VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum load on the phase
XMd1mn master1_p PH1N track1m VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum load on the phase
XMx1mp master1_n master1_p hold1m VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; loop gain above 2 in hold
XMx1mn master1_p master1_n hold1m VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; loop gain above 2 in hold
Xr1mp VDD master1_p VSS rppd w=0.5u l=9.5u ; 5 kohm, 0.2 V swing
Xr1mn VDD master1_n VSS rppd w=0.5u l=9.5u ; 5 kohm, 0.2 V swing

* first sample, slave
XMc1st track1s gate_p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA at balance, minimum load on PH0
XMc1sh hold1s gate_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA at balance, minimum load on PH0
XMd1sp sample1_n master1_p track1s VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same as the master
XMd1sn sample1_p master1_n track1s VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same as the master
XMx1sp sample1_n sample1_p hold1s VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; loop gain above 2 in hold
XMx1sn sample1_p sample1_n hold1s VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; loop gain above 2 in hold
Xr1sp VDD sample1_p VSS rppd w=0.5u l=9.5u ; 5 kohm, 0.2 V swing
Xr1sn VDD sample1_n VSS rppd w=0.5u l=9.5u ; 5 kohm, 0.2 V swing

* second sample, master
XMc2mt track2m gate_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA at balance, minimum load on PH0
XMc2mh hold2m gate_p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA at balance, minimum load on PH0
XMd2mp master2_n PH2P track2m VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum load on the phase
XMd2mn master2_p PH2N track2m VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum load on the phase
XMx2mp master2_n master2_p hold2m VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; loop gain above 2 in hold
XMx2mn master2_p master2_n hold2m VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; loop gain above 2 in hold
Xr2mp VDD master2_p VSS rppd w=0.5u l=9.5u ; 5 kohm, 0.2 V swing
Xr2mn VDD master2_n VSS rppd w=0.5u l=9.5u ; 5 kohm, 0.2 V swing

* second sample, slave
XMc2st track2s gate_p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA at balance, minimum load on PH0
XMc2sh hold2s gate_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 20 uA at balance, minimum load on PH0
XMd2sp sample2_n master2_p track2s VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same as the master
XMd2sn sample2_p master2_n track2s VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; same as the master
XMx2sp sample2_n sample2_p hold2s VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; loop gain above 2 in hold
XMx2sn sample2_p sample2_n hold2s VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; loop gain above 2 in hold
Xr2sp VDD sample2_p VSS rppd w=0.5u l=9.5u ; 5 kohm, 0.2 V swing
Xr2sn VDD sample2_n VSS rppd w=0.5u l=9.5u ; 5 kohm, 0.2 V swing

* first sample to cmos, high when the sample is high
XMa1t amp1_tail replica VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the replica, 10 uA
XMa1l amp1_left sample1_n amp1_tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; static input, small
XMa1r amp1_right sample1_p amp1_tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; static input, small
XMa1dl amp1_left amp1_left VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; diode load
XMa1dr amp1_right amp1_right VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; diode load
XMa1u high1 amp1_right VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; unity mirror
XMa1m amp1_mirror amp1_left VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; unity mirror
XMa1d amp1_mirror amp1_mirror VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unity mirror
XMa1o high1 amp1_mirror VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unity mirror

* second sample to cmos, high when the sample is high
* With PH0 stopped both latches fall to balance within a few ns. This comparator then reads a
* high PH2, so a dead ring gives ROT low whatever the last run left. Its offset sits on PH2,
* which has 90 degrees of margin in the +45 rotation, and not on PH1, which has only 45.
XMa2t amp2_tail replica VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the replica, 10 uA
XMa2l amp2_left sample2_n amp2_tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; static input, small
XMa2r amp2_right sample2_p amp2_tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; static input, small
XMa2dl amp2_left amp2_left VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; diode load
XMa2dr amp2_right amp2_right VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; diode load
XMa2u high2 amp2_right VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; two units, 10 uA against the 5 uA sunk at balance, so a balanced sample reads high
XMa2m amp2_mirror amp2_left VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; unity mirror
XMa2d amp2_mirror amp2_mirror VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unity mirror
XMa2o high2 amp2_mirror VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; unity mirror

* reset while RSTB is low
* Both latches of the second sample are forced to a high PH2, which holds ROT low while the ring
* stops and starts.
XMrip reset RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; inverter, two small gates to drive
XMrin reset RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; inverter, two small gates to drive
XMr2m master2_n reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 0.15 mA through the 5 kohm load, 0.75 V, over three times the 0.2 V swing
XMr2s sample2_n reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 0.15 mA through the 5 kohm load, 0.75 V, over three times the 0.2 V swing

* output nor
XMn1 ROT high1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic gate, minimum
XMn2 ROT high2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic gate, minimum
XMp1 stack high1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; two in series, so four times the nmos
XMp2 ROT high2 stack VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; two in series, so four times the nmos

.ends
