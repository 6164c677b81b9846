.subckt elvox_pll REF_INP REF_INN B0 B1 B2 B3 ICP0 ICP1 ICP2 HOLD HOLD_SEL0 HOLD_SEL1 RING_EN DIV_RSTB
+ PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N PH4P PH4N PH5P PH5N PH6P PH6N PH7P PH7N
+ ROT REF_CK FB_CK Q4 VCTRL VTUNE VDD VSS

* bias
xbias VDD ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2 vrefr VDD VSS bias_ref

* rail for the coil taps and phase buffers
xvreg VDD vrefr vreg VDD VSS vreg

* reference path
xrefbuf REF_INP REF_INN refp refn ib_div VDD VSS ref_buf
xrefck refp refn REF_CK VDD VSS cml2cmos

* detector, pump and filter
xpfd REF_CK FB_CK up upb dn dnb VDD VSS pfd
xcp up upb dn dnb HOLD HOLD_SEL0 HOLD_SEL1 vmidl vmid vmidh ICP0 ICP1 ICP2 ib_cp VCTRL VDD VSS cp
xlpf VCTRL VTUNE VDD VSS lpf

* ring
xring d0p d0n d1p d1n d2p d2n d3p d3n VTUNE vvar vg2 B0 B1 B2 B3 ib_vco0 ib_vco1 ib_vco2 ib_vco3
+ RING_EN vreg VDD VSS vco_ring

* phase buffers and divider drivers
xtree d0p d0n d1p d1n d2p d2n d3p d3n PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N
+ PH4P PH4N PH5P PH5N PH6P PH6N PH7P PH7N ck4p ck4n ib_buf vreg VDD VSS ph_tree

* feedback divider, 4 GHz to 125 MHz
xdiv1 ck4p ck4n ck2p ck2n ib_div VDD VSS div2_cml
xdiv2 ck2p ck2n ck1p ck1n ib_div VDD VSS div2_cml
xck1 ck1p ck1n ck1 VDD VSS cml2cmos
xtspc ck1 DIV_RSTB q2 Q4 q8 VDD VSS div8_tspc
xretime q8 ck1p ck1n fbp fbn ib_div VDD VSS retime
xfbck fbp fbn FB_CK VDD VSS cml2cmos

* rotation, reset while RING_EN is low
* Its clock input is copied on the other seven phases and its data input on the other six.
xrot PH0P PH0N PH1P PH1N PH2P PH2N RING_EN ROT ib_div VDD VSS rot_det
xrl1 PH1P PH1N VDD VSS rot_load
xrl2 PH2P PH2N VDD VSS rot_load
xrl3 PH3P PH3N VDD VSS rot_load
xrl4 PH4P PH4N VDD VSS rot_load
xrl5 PH5P PH5N VDD VSS rot_load
xrl6 PH6P PH6N VDD VSS rot_load
xrl7 PH7P PH7N VDD VSS rot_load
xrd0 PH0P PH0N VDD VSS rot_dload
xrd3 PH3P PH3N VDD VSS rot_dload
xrd4 PH4P PH4N VDD VSS rot_dload
xrd5 PH5P PH5N VDD VSS rot_dload
xrd6 PH6P PH6N VDD VSS rot_dload
xrd7 PH7P PH7N VDD VSS rot_dload
.ends elvox_pll
