* elvox loop bench: pump charge a reference cycle at one skew between REF_CK and FB_CK
.param vctrl=0.55
.param skew=0
.param icp=4
.param first=2n
.param stop=50n
.csparam stop_time={stop}

vdd vdd 0 {vdd}

* bias, with the sinks that feed other blocks returned to the supply
xbias vdd ib_cp vdd vdd vdd vdd vdd vdd vdd vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref

* detector and pump, VCTRL held at the trimmed lock voltage
xpfd ref_ck fb_ck up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold hold_sel0 hold_sel1 vmidl vmid vmidh icp0 icp1 icp2 ib_cp vctrl vdd 0 cp
vctrl vctrl 0 {vctrl}

* the detector starts cleared, as it rests between edges
.ic v(xpfd.upq)=0 v(xpfd.dnq)=0

* clocks at 125 MHz, each a kit inverter driven through 200 ohm; FB_CK rises skew after REF_CK
vref ref_s 0 pulse({vdd} 0 {first} 30p 30p 3.97n 8n)
rref ref_s ref_in 200
xrefinv ref_ck ref_in vdd 0 sg13g2_inv_2
vfb fb_s 0 pulse({vdd} 0 {first+skew} 30p 30p 3.97n 8n)
rfb fb_s fb_in 200
xfbinv fb_ck fb_in vdd 0 sg13g2_inv_2

* ICP code, hold off
vicp2 icp2_s 0 {vdd*floor(icp/4)}
ricp2 icp2_s icp2 100
vicp1 icp1_s 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
ricp1 icp1_s icp1 100
vicp0 icp0_s 0 {vdd*(icp-2*floor(icp/2))}
ricp0 icp0_s icp0 100
vhold hold_s 0 0
rhold hold_s hold 100
vsel0 hold_sel0_s 0 0
rsel0 hold_sel0_s hold_sel0 100
vsel1 hold_sel1_s 0 0
rsel1 hold_sel1_s hold_sel1 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&stop_time 0 20p
rusage time accept
wrdata loop_pump.txt i(vctrl) v(ref_ck) v(fb_ck) v(vmidl) v(vmid) v(vmidh)
quit
.endc
.end
