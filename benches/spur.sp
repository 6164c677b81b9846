* elvox reference spur with the detector and pump in lock
.param vmid=0.55
.param vtune_load=0.9p

vdd vdd 0 {vdd}

* bias, with the divider blocks' unit diodes on the receivers' bias net
xbias vdd ib_cp vdd vdd vdd vdd vdd ib_div vdd vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref
xunit0 ib_div ib_div vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit1 ib_div ib_div vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit2 ib_div ib_div vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* Both clocks come from one sine through two copies of the reference path, so they reach
* the detector in phase, as they do in lock.
vsine sine 0 sin(0 0.4 125meg 0 0 180)
rrefp sine refp 50
cpadp refp 0 1p
rrefn refn 0 50
cpadn refn 0 1p
xrefbuf refp refn refcp refcn ib_div vdd 0 ref_buf
xrefck refcp refcn ref_ck vdd 0 cml2cmos
rfbp sine fbp 50
cfbp fbp 0 1p
rfbn fbn 0 50
cfbn fbn 0 1p
xfbbuf fbp fbn fbcp fbcn ib_div vdd 0 ref_buf
xfbck fbcp fbcn fb_ck vdd 0 cml2cmos

* detector, pump at code 4, filter and the cores' varactor load
xpfd ref_ck fb_ck up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold hold_sel0 hold_sel1 vmidl vmid vmidh icp0 icp1 icp2 ib_cp vctrl vdd 0 cp
xlpf vctrl vtune vdd 0 lpf
cload vtune 0 {vtune_load}

* control bits
vicp0 icp0_s 0 0
ricp0 icp0_s icp0 100
vicp1 icp1_s 0 0
ricp1 icp1_s icp1 100
vicp2 icp2_s 0 {vdd}
ricp2 icp2_s icp2 100
vhold hold_s 0 0
rhold hold_s hold 100
vsel0 hold_sel0_s 0 0
rsel0 hold_sel0_s hold_sel0 100
vsel1 hold_sel1_s 0 0
rsel1 hold_sel1_s hold_sel1 100

* The filter starts charged to VMID, so no long settle is simulated. In lock the detector
* rests between edges, so its flip-flops start cleared.
.ic v(vctrl)={vmid} v(vtune)={vmid} v(xlpf.zero)={vmid}
.ic v(xpfd.upq)=0 v(xpfd.dnq)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 40n 0 10p
rusage time
wrdata spur.txt v(vtune) v(vctrl) v(ref_ck) v(fb_ck) v(up) v(dn)
quit
.endc
.end
