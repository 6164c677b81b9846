* elvox ring tuning, band codes stepped at one tuning voltage
.param vtune_level=0.55
.param code0=15
.param code1=7
.param code2=3
.param code3=1
.param code4=0
.param slots=5
.param core_probe=1
.param change1=4.5n
.param change2=6.75n
.param change3=9n
.param change4=11.25n
.param finish=13.25n
.param load_step=0
.param load_wait=0
.param tail=0.1n
.param edge=20p
.param stop={finish+tail}
.csparam stop={stop}
.csparam core_probe={core_probe}
.func level(code, bit) {vdd*(floor(code/pow(2,bit))-2*floor(code/pow(2,bit+1)))}

* supplies
* The cores' own VDD share has its own source. The rail's load is read from the tails.
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}

* bias, rail, ring and phase tree
xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2
+ vrefr vdd 0 bias_ref
xvreg vdd vrefr vreg vdd 0 vreg
xring d0p d0n d1p d1n d2p d2n d3p d3n vtune vvar vg2 b0 b1 b2 b3
+ ib_vco0 ib_vco1 ib_vco2 ib_vco3 ring_en vreg vdd_ring 0 vco_ring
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

* band code, one code a slot
vb0 b0_s 0 pwl(0 {level(code0,0)}
+ {change1} {level(code0,0)} {change1+edge} {level(code1,0)}
+ {change2} {level(code1,0)} {change2+edge} {level(code2,0)}
+ {change3} {level(code2,0)} {change3+edge} {level(code3,0)}
+ {change4} {level(code3,0)} {change4+edge} {level(code4,0)})
rb0 b0_s b0 100
vb1 b1_s 0 pwl(0 {level(code0,1)}
+ {change1} {level(code0,1)} {change1+edge} {level(code1,1)}
+ {change2} {level(code1,1)} {change2+edge} {level(code2,1)}
+ {change3} {level(code2,1)} {change3+edge} {level(code3,1)}
+ {change4} {level(code3,1)} {change4+edge} {level(code4,1)})
rb1 b1_s b1 100
vb2 b2_s 0 pwl(0 {level(code0,2)}
+ {change1} {level(code0,2)} {change1+edge} {level(code1,2)}
+ {change2} {level(code1,2)} {change2+edge} {level(code2,2)}
+ {change3} {level(code2,2)} {change3+edge} {level(code3,2)}
+ {change4} {level(code3,2)} {change4+edge} {level(code4,2)})
rb2 b2_s b2 100
vb3 b3_s 0 pwl(0 {level(code0,3)}
+ {change1} {level(code0,3)} {change1+edge} {level(code1,3)}
+ {change2} {level(code1,3)} {change2+edge} {level(code2,3)}
+ {change3} {level(code2,3)} {change3+edge} {level(code3,3)}
+ {change4} {level(code3,3)} {change4+edge} {level(code4,3)})
rb3 b3_s b3 100

* enable and tuning voltage, with a step after the last slot for the load
ven ring_en_s 0 {vdd}
ren ring_en_s ring_en 100
vtune vtune_s 0 pwl(0 {vtune_level} {finish+load_wait} {vtune_level}
+ {finish+load_wait+200p} {vtune_level+load_step})
rtune vtune_s vtune 10

* start from rest
* The ring rests at its balance point in simulation. A 50 ps pulse across every tank, each
* core 31 ps (45 degrees) after the one before, starts it in the 45-degree mode at nearly
* its full swing. A kick on one tank alone also set off the other modes, whose beat moved
* the frequency by up to 50 MHz over the first 6 ns.
ikick0 d0n d0p pwl(0 0 100p 0 110p 3m 150p 3m 160p 0)
ikick1 d1n d1p pwl(0 0 131p 0 141p 3m 181p 3m 191p 0)
ikick2 d2n d2p pwl(0 0 162p 0 172p 3m 212p 3m 222p 0)
ikick3 d3n d3p pwl(0 0 193p 0 203p 3m 243p 3m 253p 0)

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* tail currents for the rail's load
save all @n.xring.xcore0.xm3.nsg13_lv_nmos[ids] @n.xring.xcore0.xm4.nsg13_lv_nmos[ids] @n.xring.xcore1.xm3.nsg13_lv_nmos[ids] @n.xring.xcore1.xm4.nsg13_lv_nmos[ids]
+ @n.xring.xcore2.xm3.nsg13_lv_nmos[ids] @n.xring.xcore2.xm4.nsg13_lv_nmos[ids] @n.xring.xcore3.xm3.nsg13_lv_nmos[ids] @n.xring.xcore3.xm4.nsg13_lv_nmos[ids]
+ @n.xtree.xbuf0.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf1.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf2.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf3.xmtail.nsg13_lv_nmos[ids]
+ @n.xtree.xbuf4.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf5.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf6.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf7.xmtail.nsg13_lv_nmos[ids]
tran 5p $&stop 0 5p
rusage time accept
wrdata ring_tune.txt v(d0p) v(d0n) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n)
+ v(vtune) v(vmid) i(vring) i(vtune) v(vreg)
+ @n.xring.xcore0.xm3.nsg13_lv_nmos[ids] @n.xring.xcore0.xm4.nsg13_lv_nmos[ids] @n.xring.xcore1.xm3.nsg13_lv_nmos[ids] @n.xring.xcore1.xm4.nsg13_lv_nmos[ids]
+ @n.xring.xcore2.xm3.nsg13_lv_nmos[ids] @n.xring.xcore2.xm4.nsg13_lv_nmos[ids] @n.xring.xcore3.xm3.nsg13_lv_nmos[ids] @n.xring.xcore3.xm4.nsg13_lv_nmos[ids]
+ @n.xtree.xbuf0.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf1.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf2.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf3.xmtail.nsg13_lv_nmos[ids]
+ @n.xtree.xbuf4.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf5.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf6.xmtail.nsg13_lv_nmos[ids] @n.xtree.xbuf7.xmtail.nsg13_lv_nmos[ids]
* every node of core 0 that a transistor touches
if core_probe > 0
wrdata core.txt v(d0p) v(xring.g0p) v(xring.xcore0.source) v(d0n) v(xring.g0n) v(xring.xcore0.tailp)
+ v(xring.xcore0.tailn) v(ib_vco0) v(vdd_ring) v(xring.xcore0.diode) v(xring.xcore0.bias) v(xring.xcore0.disable)
+ v(ring_en) v(xring.xcore0.vargp) v(xring.xcore0.vargn) v(xring.xcore0.varcp) v(xring.xcore0.varcn)
+ v(xring.xcore0.off0) v(b0) v(xring.xcore0.off1) v(b1)
+ v(xring.xcore0.off2) v(b2) v(xring.xcore0.off3) v(b3) v(xring.xcore0.bank0p) v(xring.xcore0.bank0n)
+ v(xring.xcore0.bank1p) v(xring.xcore0.bank1n) v(xring.xcore0.bank2p) v(xring.xcore0.bank2n) v(xring.xcore0.bank3p) v(xring.xcore0.bank3n)
end
quit
.endc
.end
