* elvox gain bench: pump charge a reference cycle at three skews, one ICP code
.param icp=4
.param skew_a=-150p
.param skew_b=0
.param skew_c=150p
.param first=0.5n
.param stop=28.6n
.param step=20p
.csparam stop={stop}
.csparam step={step}

vdd vdd 0 {vdd}

* bias, with the sinks that feed other blocks returned to the supply
xbias vdd ib_cp vdd vdd vdd vdd vdd vdd vdd vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref

* detector and pump, VCTRL held at bias_ref's VMID
xpfd ref_ck fb_ck up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold hold_sel0 hold_sel1 vmidl vmid vmidh icp0 icp1 icp2 ib_cp vctrl vdd 0 cp
* the detector's flip-flops start cleared; its latches and reset loop give Newton several
* solutions from an all-zero start
.ic v(xpfd.upq)=0 v(xpfd.dnq)=0
ectrl ctrl_e 0 vmid 0 1
vctrl vctrl ctrl_e 0

* clocks at 125 MHz, each a kit inverter driven through 200 ohm
* FB_CK rises skew_a after REF_CK for two cycles, then skew_b and skew_c for one cycle each.
vref ref_s 0 pulse({vdd} 0 {first} 30p 30p 3.97n 8n)
rref ref_s ref_in 200
xrefinv ref_ck ref_in vdd 0 sg13g2_inv_2
vfb fb_s 0 pwl(0 {vdd}
+ {first+skew_a} {vdd} {first+skew_a+30p} 0 {first+skew_a+4n} 0 {first+skew_a+4.03n} {vdd}
+ {first+8n+skew_a} {vdd} {first+8n+skew_a+30p} 0 {first+8n+skew_a+4n} 0 {first+8n+skew_a+4.03n} {vdd}
+ {first+16n+skew_b} {vdd} {first+16n+skew_b+30p} 0 {first+16n+skew_b+4n} 0 {first+16n+skew_b+4.03n} {vdd}
+ {first+24n+skew_c} {vdd} {first+24n+skew_c+30p} 0 {first+24n+skew_c+4n} 0 {first+24n+skew_c+4.03n} {vdd})
rfb fb_s fb_in 200
xfbinv fb_ck fb_in vdd 0 sg13g2_inv_2

* ICP code from the logic's supply, hold off
eicp2 icp2_s 0 vdd 0 {floor(icp/4)}
ricp2 icp2_s icp2 100
eicp1 icp1_s 0 vdd 0 {floor(icp/2)-2*floor(icp/4)}
ricp1 icp1_s icp1 100
eicp0 icp0_s 0 vdd 0 {icp-2*floor(icp/2)}
ricp0 icp0_s icp0 100
rhold 0 hold 100
rsel0 0 hold_sel0 100
rsel1 0 hold_sel1 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&stop 0 $&step
rusage time accept
wrdata gain_pump.txt i(vctrl) v(ref_ck) v(fb_ck) v(vmidl) v(vmid) v(vmidh)
quit
.endc
.end
