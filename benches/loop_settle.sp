* elvox loop bench: settling run with behavioural oscillator and dividers
.param icp=4
.param hold_release=40n
.param phase_offset=-0.375
.param c_fast=0.02p
.param r_ch=2.5k
.param c_ch=1.3p
.param vt0=0.30
.param vt1=0.40
.param vt2=0.50
.param vt3=0.60
.param vt4=0.70
.param vt5=0.80
.param df0=-60meg
.param df1=-40meg
.param df2=-20meg
.param df3=0
.param df4=20meg
.param df5=40meg
.param stop=3u
.csparam stop_time={stop}

vdd vdd 0 {vdd}

* reference path, detector, pump, filter and bias
xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref
xrefbuf refp refn refcp refcn ib_div vdd 0 ref_buf
xrefck refcp refcn ref_ck vdd 0 cml2cmos
xpfd ref_ck fb_ck up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold hold_sel0 hold_sel1 vmidl vmid vmidh icp0 icp1 icp2 ib_cp vctrl vdd 0 cp
xlpf vctrl vtune vdd 0 lpf
xfbck fbp fbn fb_ck vdd 0 cml2cmos

* unit diodes of the divider blocks, which share the reference buffer's bias net
xunit0 ib_div ib_div vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit1 ib_div ib_div vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit2 ib_div ib_div vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit3 ib_div ib_div vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* 0.8 Vpp reference through 50 ohm into 1 pF of pad, stepped to its trough at 0 as in the transistor run
vref refs refstep sin(0 0.4 125meg 0 0 270)
vstep refstep 0 pulse(0.4 0 0 10p 10p 1 2)
rrefp refs refp 50
cpadp refp 0 1p
rrefn refn 0 50
cpadn refn 0 1p

* ICP code
vicp2 icp2_s 0 {vdd*floor(icp/4)}
ricp2 icp2_s icp2 100
vicp1 icp1_s 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
ricp1 icp1_s icp1 100
vicp0 icp0_s 0 {vdd*(icp-2*floor(icp/2))}
ricp0 icp0_s icp0 100

* VCTRL held at VMID until hold_release
vhold hold_s 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release+50p} 0)
rhold hold_s hold 100
vholdsel0 hold_sel0_s 0 0
rholdsel0 hold_sel0_s hold_sel0 100
vholdsel1 hold_sel1_s 0 0
rholdsel1 hold_sel1_s hold_sel1 100

* behavioural oscillator and dividers
* The tuning run's points give the frequency less 4.0 GHz against VTUNE, moved so that the curve
* passes through 4.0 GHz at the whole loop's trimmed lock voltage. Their integral over N is the
* feedback clock's phase deviation in divided cycles, which starts phase_offset cycles from the
* reference's first rising edge.
* The cores' load is the tuning run's fit: c_fast on VTUNE, and the varactor channels' c_ch
* behind r_ch. The frequency follows the channel node, as in the cores.
bdev 0 dev i=pwl(v(vch), vt0, df0, vt1, df1, vt2, df2, vt3, df3, vt4, df4, vt5, df5)/32
cdev dev 0 1
rdev dev 0 1e12
cfast vtune 0 {c_fast}
rch vtune vch {r_ch}
cch vch 0 {c_ch}
bfb fbi 0 v=tanh(40*sin(2*pi*(125e6*time+v(dev)+phase_offset)))
bfbp fbps 0 v={vdd}-0.2+0.2*v(fbi)
bfbn fbns 0 v={vdd}-0.2-0.2*v(fbi)
rfbp fbps fbp 500
rfbn fbns fbn 500
cfbp fbp 0 10f
cfbn fbn 0 10f
.ic v(dev)=0 v(xpfd.upq)=0 v(xpfd.dnq)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 40p $&stop_time 0 40p
rusage time accept
wrdata loop_settle.txt v(ref_ck) v(fb_ck) v(vtune) v(vctrl) v(xlpf.zero) v(vch)
quit
.endc
.end
