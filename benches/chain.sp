* elvox notes: clock chain from a phase buffer to FB_CK
.param freq=4g
.param stop=30n
.csparam stop={stop}
.csparam step={1 / (50 * freq)}

vdd vdd 0 {vdd}

* bias and the rail
xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_rest ib_div ib_mon vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref
xvreg vdd vrefr vreg vdd 0 vreg

* a core's drains: a differential sine of 0.30 V a side around VREG through 50 ohm a side
vinp inp_s vreg sin(0 0.3 {freq} 0 0 0)
vinn inn_s vreg sin(0 -0.3 {freq} 0 0 0)
rinp inp_s inp 50
rinn inn_s inn 50

* one supply source a block, so that each block's current is read alone
vsbuf vdd vdd_buf 0
vsdrv vdd vdd_drv 0
vsdiv1 vdd vdd_div1 0
vsdiv2 vdd vdd_div2 0
vsck1 vdd vdd_ck1 0
vstspc vdd vdd_tspc 0
vsret vdd vdd_ret 0
vsfb vdd vdd_fb 0

* one 20 uA unit for each biased block's own diode
ibuf ib_buf 0 20u
idrv ib_drv 0 20u
idiv1 ib_div1 0 20u
idiv2 ib_div2 0 20u
iret ib_ret 0 20u

* PH0's buffer with its phase load, rot_det's clock input and its divider driver
xbuf inp inn php phn ib_buf vreg vdd_buf 0 ph_buf
cphp php 0 30f
cphn phn 0 30f
xrl php phn vdd 0 rot_load
xdrv php phn ck4p ck4n ib_drv vdd_drv 0 div_drv

* dividers, converter, TSPC divider and retime, as in elvox_pll
xdiv1 ck4p ck4n ck2p ck2n ib_div1 vdd_div1 0 div2_cml
xdiv2 ck2p ck2n ck1p ck1n ib_div2 vdd_div2 0 div2_cml
xck1 ck1p ck1n ck1 vdd_ck1 0 cml2cmos
xtspc ck1 rstb q2 q4 q8 vdd_tspc 0 div8_tspc
xretime q8 ck1p ck1n fbp fbn ib_ret vdd_ret 0 retime
xfbck fbp fbn fb_ck vdd_fb 0 cml2cmos
xff q_fb qb_fb fb_ck vdd vdd vdd 0 sg13g2_dfrbp_1

* divider reset released at 2 ns
vrst rst_s 0 pwl(0 0 2n 0 2.05n {vdd})
rrst rst_s rstb 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @n.xbuf.xmtail.nsg13_lv_nmos[ids]
tran $&step $&stop 0 $&step
rusage time accept
wrdata chain.txt v(inp,inn) v(php,phn) v(ck4p,ck4n) v(ck2p,ck2n) v(ck1p,ck1n) v(fbp,fbn) v(fb_ck) v(q8)
+ i(vsbuf) i(vsdrv) i(vsdiv1) i(vsdiv2) i(vsck1) i(vstspc) i(vsret) i(vsfb) @n.xbuf.xmtail.nsg13_lv_nmos[ids]
quit
.endc
.end
