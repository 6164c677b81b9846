.subckt vreg EN VREFR VREG VDD VSS
* enable
XMenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* own bias, 4:1 in weak inversion, so the pair's gm is set by rbias
XMbp1 pb pb VDD VDD sg13_lv_pmos w=16u l=2u
XMbp2 nb pb VDD VDD sg13_lv_pmos w=16u l=2u
XMbn1 nb nb VSS VSS sg13_lv_nmos w=4u l=2u
XMbn2 pb nb bs VSS sg13_lv_nmos w=4u l=2u m=4
Xrbias bs VSS VSS rppd w=1u l=36u ; 9.3 kohm, 5 uA from 1.3 x 26 mV x ln 4

* start-up, released once nb rises
XMsp start enb VDD VDD sg13_lv_pmos w=0.5u l=40u ; under 1 uA pull-up
XMsd start nb VSS VSS sg13_lv_nmos w=4u l=0.5u
XMsk pb start VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMsx start enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ota, vrefr against the divided rail
XMt tail pb VDD VDD sg13_lv_pmos w=16u l=2u m=3 ; 15 uA, weak inversion to keep 0.15 V across it
XMa d VREFR tail tail sg13_lv_pmos w=40u l=1u ; 0.24 mS a side, body on the tail for headroom at 1.14 V
XMb x fb tail tail sg13_lv_pmos w=40u l=1u
XMla d d VSS VSS sg13_lv_nmos w=4u l=2u
XMlb x d VSS VSS sg13_lv_nmos w=4u l=2u
* Above the zero the ota's gain falls to gm x rz (about 0.85), so that the output pole
* dominates and the loop crosses at 13 to 21 MHz from 5 to 25 mA (ss_hot).
Xrz x xz VSS rppd w=0.5u l=6.6u ; 3.5 kohm
Xcx xz VSS cap_cmim w=57u l=57u ; 4.9 pF, zero near 9 MHz

* gate drive, a sink into a diode that the pass device mirrors 57:1
* The diode holds the gate at a fixed gate-source voltage, so the gate follows VDD and the
* pass current does not. A source follower from x would need x above VDD at 1.2 V.
XMd3 g x VSS VSS sg13_lv_nmos w=16u l=0.4u ; 90 to 440 uA with x inside 0.37 to 0.65 V
XMdiode g g VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 m=7 ; 70 um, gate pole above 100 MHz at 5 mA
XMbleed g pb VDD VDD sg13_lv_pmos w=16u l=2u m=10 ; 50 uA, keeps x above 0.35 V at 5 mA

* pass device
* 4 mm keeps Vds - Vdsat above 50 mV at 25 mA with 0.29 V across it (ss, 1.14 V, 125 C).
XMpass VREG g VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 m=400

* divider, vrefr at 0.35 V sets the rail at 0.85 V
Xrtop VREG fb VSS rppd w=1u l=233u ; 60 kohm
Xrbot fb VSS VSS rppd w=1u l=163u ; 42 kohm
Xcff VREG fb cap_cmim w=26u l=26u ; 1 pF, lead from 2.6 to 6.4 MHz

* rail capacitor, inverted nmos
XMcreg VSS VREG VSS VSS sg13_lv_nmos w=10u l=5u m=960 ; 48,000 um2, 600 pF, 11 ohm at 25 MHz against the pass device's output

* shutdown
XMx1 g EN VDD VDD sg13_lv_pmos w=4u l=0.13u ; pass off
XMx2 x enb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMx3 pb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMx4 nb enb VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends vreg
