* elvox notes: ring and dividers from rest at band 15, with no kick of any sort
.param stop=40n
.csparam stop={stop}

vdd vdd 0 {vdd}

* bias, ring and phase tree; every biased block takes its unit from bias_ref
xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2
+ vrefr vdd 0 bias_ref
xvreg vdd vrefr vreg vdd 0 vreg
xring d0p d0n d1p d1n d2p d2n d3p d3n vtune vvar vg2 vdd vdd vdd vdd
+ ib_vco0 ib_vco1 ib_vco2 ib_vco3 ring_en vreg vdd 0 vco_ring
xtree d0p d0n d1p d1n d2p d2n d3p d3n ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ ck4p ck4n ib_buf vreg vdd 0 ph_tree

* the dividers as in elvox_pll, on IB_DIV
xdiv1 ck4p ck4n ck2p ck2n ib_div vdd 0 div2_cml
xdiv2 ck2p ck2n ck1p ck1n ib_div vdd 0 div2_cml
xck1 ck1p ck1n ck1 vdd 0 cml2cmos
xretime q8 ck1p ck1n fbp fbn ib_div vdd 0 retime
vq8 q8 0 0

* VTUNE on VMID through 2 kohm
rtune vmid vtune 2k

* track-and-hold load
cl0p ph0p 0 30f
cl0n ph0n 0 30f
cl1p ph1p 0 30f
cl1n ph1n 0 30f
cl2p ph2p 0 30f
cl2n ph2n 0 30f
cl3p ph3p 0 30f
cl3n ph3n 0 30f
cl4p ph4p 0 30f
cl4n ph4n 0 30f
cl5p ph5p 0 30f
cl5n ph5n 0 30f
cl6p ph6p 0 30f
cl6n ph6n 0 30f
cl7p ph7p 0 30f
cl7n ph7n 0 30f

* RING_EN rises from 3 to 4 ns; nothing else disturbs the circuit
ven ring_en_s 0 pwl(0 0 3n 0 4n {vdd})
ren ring_en_s ring_en 100

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $&stop 0 5p
rusage time accept
wrdata ring_start.txt v(d0p,d0n) v(ph0p,ph0n) v(ck4p,ck4n) v(ck2p,ck2n) v(ck1p,ck1n)
quit
.endc
.end
