* elvox loop bench: whole loop in lock at zero error, then a step of the reference's phase
.param band=6
.param icp=4
.param vtune=0.55
.param ref_start=2n
.param lead=3
.param step=150p
.param request=6.5n
.param stop=130n
.csparam stop_time={stop}
.param ref_period=8n
.param step_at={ref_start+(lead-0.5)*ref_period}

vdd vdd 0 {vdd}
xpll refp refn b0 b1 b2 b3 icp0 icp1 icp2 hold hold_sel0 hold_sel1 ring_en div_rstb
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ rot ref_ck fb_ck q4 vctrl vtune vdd 0 elvox_pll

* 0.8 Vpp reference through 50 ohm into 1 pF of pad, first rising a quarter period after ref_start
* The source rests at 0 V and steps to the sine's trough at ref_start, where the receiver's 20 ns
* coupling is already near its steady state. Started at a zero crossing, the sine leaves an offset
* that delays REF_CK by tens of ps while it decays.
* The phase step (step > 0 advances the reference) ramps the sine's advance linearly from the peak
* before the lead-th rising crossing to the stepped sine's next trough. The waveform and its slope
* stay continuous, no rising crossing falls inside the ramp, and the ramp is centred on a falling
* crossing, so it leaves no offset on the receiver's coupling. Before step_at both runs of the
* pair see the same source.
bref refs refstep v = time < {ref_start} ? -0.4 : 0.4*sin(6.283185307179586*(time - {ref_start}
+ + ({step})*min(max((time - {step_at})/(0.5*{ref_period} - ({step})), 0), 1))/{ref_period}
+ - 1.5707963267948966)
vstep refstep 0 pulse(0.4 0 {ref_start} 10p 10p 1 2)
rrefp refs refp 50
cpadp refp 0 1p
rrefn refn 0 50
cpadn refn 0 1p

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

* band and ICP codes
vb0 b0_s 0 {vdd*(band-2*floor(band/2))}
rb0 b0_s b0 100
vb1 b1_s 0 {vdd*(floor(band/2)-2*floor(band/4))}
rb1 b1_s b1 100
vb2 b2_s 0 {vdd*(floor(band/4)-2*floor(band/8))}
rb2 b2_s b2 100
vb3 b3_s 0 {vdd*floor(band/8)}
rb3 b3_s b3 100
vicp2 icp2_s 0 {vdd*floor(icp/4)}
ricp2 icp2_s icp2 100
vicp1 icp1_s 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
ricp1 icp1_s icp1 100
vicp0 icp0_s 0 {vdd*(icp-2*floor(icp/2))}
ricp0 icp0_s icp0 100

* loop closed, ring enabled
vhold hold_s 0 0
rhold hold_s hold 100
vholdsel0 hold_sel0_s 0 0
rholdsel0 hold_sel0_s hold_sel0 100
vholdsel1 hold_sel1_s 0 0
rholdsel1 hold_sel1_s hold_sel1 100
ven ring_en_s 0 {vdd}
ren ring_en_s ring_en 100

* control voltage preset; in lock the detector rests between edges, so its flip-flops start cleared
.ic v(vtune)={vtune} v(vctrl)={vtune} v(xpll.xpfd.upq)=0 v(xpll.xpfd.dnq)=0

* ring and divider starts
* A symmetric CML divider rests at its balance point in simulation, where noise would tip it on
* silicon, so each stage gets a 100 ps pulse into one output once its clock runs.
ikick 0 xpll.d0p pwl(0 0 0.1n 0 0.2n 200u 0.5n 200u 0.6n 0)
ikd1 0 xpll.ck2p pwl(0 0 5n 0 5.02n 300u 5.1n 300u 5.12n 0)
ikd2 0 xpll.ck1p pwl(0 0 5.5n 0 5.52n 300u 5.6n 300u 5.62n 0)

* divider reset release
* The request is sampled on the falling crossing of the CML 1 GHz clock and released 250 ps later,
* in the middle of the TSPC clock's low half, so the first Q8 edge never lands at retime's sample.
vrequest request_s 0 pwl(0 0 {request} 0 {request+50p} {vdd})
bsense ck1_sense 0 v=v(xpll.ck1n)-v(xpll.ck1p)
asense [ck1_sense] [ck1_d] clock_bridge
arequest [request_s] [request_d] level_bridge
async request_d ck1_d NULL NULL release_d NULL release_ff
arelease [release_d] [div_rstb_s] release_bridge
rrst div_rstb_s div_rstb 100
* The clock sense has 20 mV of hysteresis. With one threshold at zero the balanced divider
* at the operating point made the bridge alternate and the transient fail to start.
.model clock_bridge adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model level_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model release_ff d_dff(clk_delay=250p rise_delay=1p fall_delay=1p)
.model release_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.control
set num_threads=1
* The XSPICE devices would make ngspice cut trtol to 1 for the whole circuit. Keeping 7, as in
* the tuning run, keeps the step and so the frequency the trapezoidal rule reads alike.
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 5p $&stop_time 0 5p
rusage time accept
wrdata loop_tran.txt v(ph0p,ph0n) v(ph1p,ph1n) v(ph2p,ph2n) v(ph3p,ph3n) v(ph4p,ph4n) v(ph5p,ph5n) v(ph6p,ph6n) v(ph7p,ph7n) v(ref_ck) v(fb_ck) v(vtune) v(vctrl) v(xpll.xlpf.zero) v(xpll.up) v(xpll.dn) v(rot) i(vdd) v(xpll.vreg)
+ v(xpll.xring.xcore0.varcp) v(xpll.xring.xcore0.varcn) v(xpll.xring.xcore1.varcp) v(xpll.xring.xcore1.varcn)
+ v(xpll.xring.xcore2.varcp) v(xpll.xring.xcore2.varcn) v(xpll.xring.xcore3.varcp) v(xpll.xring.xcore3.varcn)
quit
.endc
.end
