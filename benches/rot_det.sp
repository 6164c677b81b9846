* elvox rot_det and first divider on synthetic phases: reset by RING_EN, two rings in turn

.param f1=4e9
.param lag1=45
.param f2=4e9
.param lag2=-45
.param amp=0.2
.param cm=0.67
.param low0=1n
.param off1=10n
.param on1=12n
.param off2=23n
.param on2=24n
.param start1=1n
.param stop1=6n
.param start3=16n
.param stop3=22n
.param start2=24.5n
.param stop2=30n
.param tstop=30n
.param edge=50p
.param ramp=0.2n
.param tstep={1/(40*max(f1,f2))}
.csparam tstep={tstep}
.csparam tstop={tstop}

vdd vdd 0 {vdd}

* ring amplitudes: the first ring runs twice, the second once
vamp1 amp1 0 pwl(0 0 {start1} 0 {start1+ramp} {amp} {stop1} {amp} {stop1+ramp} 0
+ {start3} 0 {start3+ramp} {amp} {stop3} {amp} {stop3+ramp} 0)
vamp2 amp2 0 pwl(0 0 {start2} 0 {start2+ramp} {amp} {stop2} {amp} {stop2+ramp} 0)

* RING_EN from the logic, low three times
ven ring_en_s 0 pwl(0 0 {low0} 0 {low0+edge} {vdd} {off1} {vdd} {off1+edge} 0 {on1} 0
+ {on1+edge} {vdd} {off2} {vdd} {off2+edge} 0 {on2} 0 {on2+edge} {vdd})
ren ring_en_s ring_en 100
vdiv div_rstb_s 0 pwl(0 0 {low0} 0 {low0+edge} {vdd})
rdiv div_rstb_s div_rstb 100

* PHk lags PH0 by k times the ring's lag a phase, through ph_buf's 400 ohm and its 30 fF a side
.subckt phase OUTP OUTN AMP1 AMP2 k=0
bp sp 0 v={cm}+v(amp1)*sin(2*pi*f1*time-k*lag1*pi/180)+v(amp2)*sin(2*pi*f2*time-k*lag2*pi/180)
bn sn 0 v={cm}-v(amp1)*sin(2*pi*f1*time-k*lag1*pi/180)-v(amp2)*sin(2*pi*f2*time-k*lag2*pi/180)
rp sp OUTP 400
rn sn OUTN 400
cp OUTP 0 30f
cn OUTN 0 30f
.ends
xph0 ph0p ph0n amp1 amp2 phase k=0
xph1 ph1p ph1n amp1 amp2 phase k=1
xph2 ph2p ph2n amp1 amp2 phase k=2
xph3 ph3p ph3n amp1 amp2 phase k=3
xph4 ph4p ph4n amp1 amp2 phase k=4
xph5 ph5p ph5n amp1 amp2 phase k=5
xph6 ph6p ph6n amp1 amp2 phase k=6
xph7 ph7p ph7n amp1 amp2 phase k=7

* divider drivers, PH0's into the feedback divider
xdrv0 ph0p ph0n ck4p ck4n ib_buf vdd 0 div_drv
xdrv1 ph1p ph1n r1p r1n ib_buf vdd 0 div_drv
xdrv2 ph2p ph2n r2p r2n ib_buf vdd 0 div_drv
xdrv3 ph3p ph3n r3p r3n ib_buf vdd 0 div_drv
xdrv4 ph4p ph4n r4p r4n ib_buf vdd 0 div_drv
xdrv5 ph5p ph5n r5p r5n ib_buf vdd 0 div_drv
xdrv6 ph6p ph6n r6p r6n ib_buf vdd 0 div_drv
xdrv7 ph7p ph7n r7p r7n ib_buf vdd 0 div_drv
xload1 r1p r1n vdd 0 div_load
xload2 r2p r2n vdd 0 div_load
xload3 r3p r3n vdd 0 div_load
xload4 r4p r4n vdd 0 div_load
xload5 r5p r5n vdd 0 div_load
xload6 r6p r6n vdd 0 div_load
xload7 r7p r7n vdd 0 div_load
ibuf ib_buf 0 160u

* feedback divider as in elvox_pll
xdiv1 ck4p ck4n ck2p ck2n ib_div vdd 0 div2_cml
xdiv2 ck2p ck2n ck1p ck1n ib_div vdd 0 div2_cml
xck1 ck1p ck1n ck1 vdd 0 cml2cmos
xtspc ck1 div_rstb q2 q4 q8 vdd 0 div8_tspc
xretime q8 ck1p ck1n fbp fbn ib_div vdd 0 retime
xfbck fbp fbn fb_ck vdd 0 cml2cmos
cfb fb_ck 0 10f

* rotation detector and its copies, as in elvox_pll, with the logic's input on ROT
xrot ph0p ph0n ph1p ph1n ph2p ph2n ring_en rot ib_div vdd 0 rot_det
crot rot 0 5f
xrl1 ph1p ph1n vdd 0 rot_load
xrl2 ph2p ph2n vdd 0 rot_load
xrl3 ph3p ph3n vdd 0 rot_load
xrl4 ph4p ph4n vdd 0 rot_load
xrl5 ph5p ph5n vdd 0 rot_load
xrl6 ph6p ph6n vdd 0 rot_load
xrl7 ph7p ph7n vdd 0 rot_load
xrd0 ph0p ph0n vdd 0 rot_dload
xrd3 ph3p ph3n vdd 0 rot_dload
xrd4 ph4p ph4n vdd 0 rot_dload
xrd5 ph5p ph5n vdd 0 rot_dload
xrd6 ph6p ph6n vdd 0 rot_dload
xrd7 ph7p ph7n vdd 0 rot_dload
idiv ib_div 0 80u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop 0 $&tstep
rusage time accept
wrdata rot_det.txt v(ph0p,ph0n) v(ring_en) v(rot) v(ck4p,ck4n) v(ck2p,ck2n) v(ck1p,ck1n) v(q4)
+ v(xrot.master1_p,xrot.master1_n) v(xrot.sample1_p,xrot.sample1_n)
quit
.endc

.end
