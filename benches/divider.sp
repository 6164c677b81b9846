* elvox divider sensitivity: both div2_cml stages from rest, clock amplitude stepped, no kick

.param freq=4e9
.param seg=8n
.param a1=0.04
.param a2=0.06
.param a3=0.08
.param a4=0.1
.param a5=0.12
.param a6=0.14
.param a7=0.17
.param a8=0.22
.param ramp=0.3n
.param tstep={1/(40*freq)}
.param tstop={8*seg}
.csparam tstep={tstep}
.csparam tstop={tstop}

vdd vdd 0 {vdd}

* amplitude a side at the sources, one step a segment
vamp amp 0 pwl(0 0 {ramp} {a1} {seg} {a1} {seg+ramp} {a2} {2*seg} {a2} {2*seg+ramp} {a3}
+ {3*seg} {a3} {3*seg+ramp} {a4} {4*seg} {a4} {4*seg+ramp} {a5} {5*seg} {a5} {5*seg+ramp} {a6}
+ {6*seg} {a6} {6*seg+ramp} {a7} {7*seg} {a7} {7*seg+ramp} {a8} {8*seg} {a8})

* first stage at freq, driven like div_drv's output, loaded by the second stage
bfirstp firstp_s 0 v={vdd}-0.22+v(amp)*sin(2*pi*freq*time)
bfirstn firstn_s 0 v={vdd}-0.22-v(amp)*sin(2*pi*freq*time)
rfirstp firstp_s ck4p 1.2k
rfirstn firstn_s ck4n 1.2k
cfirstp ck4p 0 10f
cfirstn ck4n 0 10f
xdiv1 ck4p ck4n ck2p ck2n ib1 vdd 0 div2_cml
xdiv2 ck2p ck2n ck1p ck1n ib2 vdd 0 div2_cml
xck1 ck1p ck1n ck1 vdd 0 cml2cmos
cck1 ck1 0 10f
* retime samples a Q8 held low
xretime 0 ck1p ck1n fbp fbn ib3 vdd 0 retime
ib1 ib1 0 20u
ib2 ib2 0 20u
ib3 ib3 0 20u

* second stage alone at freq/2, driven like the first stage's output, loaded as in the chip
bsecondp secondp_s 0 v={vdd}-0.28+v(amp)*sin(pi*freq*time)
bsecondn secondn_s 0 v={vdd}-0.28-v(amp)*sin(pi*freq*time)
rsecondp secondp_s sck2p 1k
rsecondn secondn_s sck2n 1k
csecondp sck2p 0 15f
csecondn sck2n 0 15f
xsdiv2 sck2p sck2n sck1p sck1n ib4 vdd 0 div2_cml
xsck1 sck1p sck1n sck1 vdd 0 cml2cmos
csck1 sck1 0 10f
xsretime 0 sck1p sck1n sfbp sfbn ib5 vdd 0 retime
ib4 ib4 0 20u
ib5 ib5 0 20u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
rusage time accept
wrdata divider.txt v(amp) v(firstp_s,firstn_s) v(ck4p,ck4n) v(ck2p,ck2n) v(secondp_s,secondn_s)
+ v(sck2p,sck2n) v(sck1p,sck1n)
quit
.endc

.end
