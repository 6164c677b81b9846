* elvox loop bench: tuning of the ring and phase tree at one band
.param band=6
.param record=16n
.param stop={34n+record}
.csparam stop_time={stop}

vdd vdd 0 {vdd}
xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref
xvreg vdd vrefr vreg vdd 0 vreg
xring d0p d0n d1p d1n d2p d2n d3p d3n vtune vvar vg2 b0 b1 b2 b3 ib_vco0 ib_vco1 ib_vco2 ib_vco3 ring_en vreg vdd 0
+ vco_ring
xtree d0p d0n d1p d1n d2p d2n d3p d3n ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n
+ ph7p ph7n ck4p ck4n ib_buf vreg vdd 0 ph_tree

* first divider stage as the driver's load, biased by its own unit here
xdiv1 ck4p ck4n ck2p ck2n ib_d1 vdd 0 div2_cml
idiv1 ib_d1 0 20u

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

* ring enabled and started from rest by a 70 fC kick into one tank node
ven ring_en_s 0 {vdd}
ren ring_en_s ring_en 100
ikick 0 d0p pwl(0 0 0.1n 0 0.2n 200u 0.5n 200u 0.6n 0)

* band code
vb0 b0_s 0 {vdd*(band-2*floor(band/2))}
rb0 b0_s b0 100
vb1 b1_s 0 {vdd*(floor(band/2)-2*floor(band/4))}
rb1 b1_s b1 100
vb2 b2_s 0 {vdd*(floor(band/4)-2*floor(band/8))}
rb2 b2_s b2 100
vb3 b3_s 0 {vdd*(floor(band/8))}
rb3 b3_s b3 100

* VTUNE held 6 ns at each point from 0.30 to 0.80 V after 4 ns of ring start, each step taking 0.2 ns
* The 0.70 V point is held for the whole record, so that the varactor channels' charge after
* the step to it can be fitted.
vtune vtune_s 0 pwl(0 0.30 10n 0.30 10.2n 0.40 16n 0.40 16.2n 0.50 22n 0.50 22.2n 0.60
+ 28n 0.60 28.2n 0.70 {28n+record} 0.70 {28.2n+record} 0.80 {34n+record} 0.80)
rtune vtune_s vtune 10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $&stop_time 0 5p
rusage time accept
wrdata loop_tune.txt v(ph0p,ph0n) v(vtune) i(vtune) i(vdd)
quit
.endc
.end
