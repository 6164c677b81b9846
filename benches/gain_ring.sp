* elvox gain bench: ring and phase tree at one band code and one tuning voltage, from rest
.param band=8
.param weight_vmidl=0
.param weight_vmid=1
.param weight_vmidh=0
.param volts=0
.param load_step=0
.param load_at=5n
.param stop=4.6n
.csparam stop={stop}

vdd vdd 0 {vdd}

* bias, rail, ring and phase tree
xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2
+ vrefr vdd 0 bias_ref
xvreg vdd vrefr vreg vdd 0 vreg
xring d0p d0n d1p d1n d2p d2n d3p d3n vtune vvar vg2 b0 b1 b2 b3
+ ib_vco0 ib_vco1 ib_vco2 ib_vco3 ring_en vreg vdd 0 vco_ring
xtree d0p d0n d1p d1n d2p d2n d3p d3n ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ ck4p ck4n ib_buf vreg vdd 0 ph_tree

* first divider stage as the driver's load, on its own unit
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

* band code and enable from the logic's supply, set before the operating point
eb0 b0_s 0 vdd 0 {band-2*floor(band/2)}
rb0 b0_s b0 100
eb1 b1_s 0 vdd 0 {floor(band/2)-2*floor(band/4)}
rb1 b1_s b1 100
eb2 b2_s 0 vdd 0 {floor(band/4)-2*floor(band/8)}
rb2 b2_s b2 100
eb3 b3_s 0 vdd 0 {floor(band/8)}
rb3 b3_s b3 100
ren vdd ring_en 100

* tuning voltage
* VTUNE follows bias_ref's hold levels in this deck, or a set voltage, and may step after the
* frequency is read so that the cores' charge gives their load on the filter.
vstep step 0 pwl(0 0 {load_at} 0 {load_at+200p} {load_step})
btune tune_b 0 v = {weight_vmidl}*v(vmidl) + {weight_vmid}*v(vmid) + {weight_vmidh}*v(vmidh)
+ + {volts} + v(step)
vtune tune_s tune_b 0
rtune tune_s vtune 10

* start from rest, as the ring step starts it
ikick0 d0n d0p pwl(0 0 100p 0 110p 3m 150p 3m 160p 0)
ikick1 d1n d1p pwl(0 0 131p 0 141p 3m 181p 3m 191p 0)
ikick2 d2n d2p pwl(0 0 162p 0 172p 3m 212p 3m 222p 0)
ikick3 d3n d3p pwl(0 0 193p 0 203p 3m 243p 3m 253p 0)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $&stop 0 5p
rusage time accept
wrdata gain_ring.txt v(d0p) v(d0n) v(ph0p,ph0n) v(vtune) i(vtune) v(vmidl) v(vmid) v(vmidh) v(vreg)
quit
.endc
.end
