* elvox notes: detector pulse, reset timer, output widths and alignment
.param skew=0

vdd vdd 0 {vdd}

* both clocks at 125 MHz through two kit inverters, the feedback clock skew later
vref ref_s 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
xr1 ref_a ref_s vdd 0 sg13g2_inv_1
xr2 ref_ck ref_a vdd 0 sg13g2_inv_1
vfb fb_s 0 pulse(0 {vdd} {2n + skew} 50p 50p 3.95n 8n)
xf1 fb_a fb_s vdd 0 sg13g2_inv_1
xf2 fb_ck fb_a vdd 0 sg13g2_inv_1

xpfd ref_ck fb_ck up upb dn dnb vdd 0 pfd
cup up 0 8f
cupb upb 0 8f
cdn dn 0 8f
cdnb dnb 0 8f

* the detector starts cleared, as it rests between edges
.ic v(xpfd.upq)=0 v(xpfd.dnq)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 26n 0 2p
rusage time
wrdata pfd.txt v(ref_ck) v(fb_ck) v(up) v(upb) v(dn) v(dnb) v(xpfd.upq) v(xpfd.dnq) v(xpfd.rst)
quit
.endc
.end
