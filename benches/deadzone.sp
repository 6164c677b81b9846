* elvox notes: dead zone, the pump's charge a cycle at small skews with the product's detector
.param first=6n
.param s1=0
.param s2=0
.param s3=-40p
.param s4=-20p
.param s5=-10p
.param s6=0
.param s7=10p
.param s8=20p
.param s9=40p
.csparam stop_time={first + 8.5*8n + 0.1n}

vdd vdd 0 {vdd}

* bias, with the sinks that feed other blocks returned to the supply
xbias vdd ib_cp vdd vdd vdd vdd vdd vdd vdd vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref

* detector and pump at code 4, VCTRL held at VMID by a follower source
xpfd ref_ck fb_ck up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold hold_sel0 hold_sel1 vmidl vmid vmidh icp0 icp1 icp2 ib_cp vctrl vdd 0 cp
evctrl vctrl 0 vmid 0 1

* clocks at 125 MHz, each a kit inverter driven through 200 ohm
* FB_CK's falling source edge of cycle k comes sk after REF_CK's, so FB_CK rises sk late
vref ref_s 0 pulse({vdd} 0 {first} 30p 30p 3.97n 8n)
rref ref_s ref_in 200
xrefinv ref_ck ref_in vdd 0 sg13g2_inv_2
vfb fb_s 0 pwl(0 {vdd}
+ {first+s1} {vdd} {first+s1+30p} 0 {first+4n} 0 {first+4n+30p} {vdd}
+ {first+8n+s2} {vdd} {first+8n+s2+30p} 0 {first+12n} 0 {first+12n+30p} {vdd}
+ {first+16n+s3} {vdd} {first+16n+s3+30p} 0 {first+20n} 0 {first+20n+30p} {vdd}
+ {first+24n+s4} {vdd} {first+24n+s4+30p} 0 {first+28n} 0 {first+28n+30p} {vdd}
+ {first+32n+s5} {vdd} {first+32n+s5+30p} 0 {first+36n} 0 {first+36n+30p} {vdd}
+ {first+40n+s6} {vdd} {first+40n+s6+30p} 0 {first+44n} 0 {first+44n+30p} {vdd}
+ {first+48n+s7} {vdd} {first+48n+s7+30p} 0 {first+52n} 0 {first+52n+30p} {vdd}
+ {first+56n+s8} {vdd} {first+56n+s8+30p} 0 {first+60n} 0 {first+60n+30p} {vdd}
+ {first+64n+s9} {vdd} {first+64n+s9+30p} 0 {first+68n} 0 {first+68n+30p} {vdd})
rfb fb_s fb_in 200
xfbinv fb_ck fb_in vdd 0 sg13g2_inv_2

* ICP code 4, hold off
vicp2 icp2_s 0 {vdd}
ricp2 icp2_s icp2 100
vicp1 icp1_s 0 0
ricp1 icp1_s icp1 100
vicp0 icp0_s 0 0
ricp0 icp0_s icp0 100
vhold hold_s 0 0
rhold hold_s hold 100
vsel0 hold_sel0_s 0 0
rsel0 hold_sel0_s hold_sel0 100
vsel1 hold_sel1_s 0 0
rsel1 hold_sel1_s hold_sel1 100

* the detector starts cleared, as it rests between edges
.ic v(xpfd.upq)=0 v(xpfd.dnq)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_ck) v(fb_ck) v(up) v(dn) v(vctrl) i(evctrl) @n.xcp.xmpo.nsg13_lv_pmos[ids] @n.xcp.xmpd.nsg13_lv_pmos[ids]
+ @n.xcp.xmno.nsg13_lv_nmos[ids] @n.xcp.xmnd.nsg13_lv_nmos[ids]
tran 5p $&stop_time 0 10p
rusage time
wrdata deadzone.txt v(ref_ck) v(fb_ck) v(up) v(dn) v(vctrl) i(evctrl) @n.xcp.xmpo.nsg13_lv_pmos[ids]
+ @n.xcp.xmpd.nsg13_lv_pmos[ids] @n.xcp.xmno.nsg13_lv_nmos[ids] @n.xcp.xmnd.nsg13_lv_nmos[ids]
quit
.endc
.end
