* elvox notes: rotation detector against four sets of synthetic phases
.param freq=4g
.param lag1_a=45
.param lag2_a=90
.param lag1_b=-45
.param lag2_b=-90
.param lag1_c=135
.param lag2_c=270
.param lag1_d=-135
.param lag2_d=-270
.param stop=6n
.csparam stop={stop}
.csparam step={1 / (100 * freq)}

vdd vdd 0 {vdd}
vsa vdd vdd_a 0

* each set: PH0, PH1 lagging PH0 by lag1 and PH2 by lag2, 0.2 V a side around 0.67 V
* through 400 ohm with 30 fF a side, as a phase buffer drives them
.subckt phases ph0p ph0n ph1p ph1n ph2p ph2n lag1=45 lag2=90 freq=4g
v0p s0p 0 sin(0.67 0.2 {freq} 0 0 90)
v0n s0n 0 sin(0.67 0.2 {freq} 0 0 270)
v1p s1p 0 sin(0.67 0.2 {freq} 0 0 {90 - lag1})
v1n s1n 0 sin(0.67 0.2 {freq} 0 0 {270 - lag1})
v2p s2p 0 sin(0.67 0.2 {freq} 0 0 {90 - lag2})
v2n s2n 0 sin(0.67 0.2 {freq} 0 0 {270 - lag2})
r0p s0p ph0p 400
r0n s0n ph0n 400
r1p s1p ph1p 400
r1n s1n ph1n 400
r2p s2p ph2p 400
r2n s2n ph2n 400
c0p ph0p 0 30f
c0n ph0n 0 30f
c1p ph1p 0 30f
c1n ph1n 0 30f
c2p ph2p 0 30f
c2n ph2n 0 30f
.ends phases

xpa a0p a0n a1p a1n a2p a2n phases lag1={lag1_a} lag2={lag2_a} freq={freq}
xpb b0p b0n b1p b1n b2p b2n phases lag1={lag1_b} lag2={lag2_b} freq={freq}
xpc c0p c0n c1p c1n c2p c2n phases lag1={lag1_c} lag2={lag2_c} freq={freq}
xpd d0p d0n d1p d1n d2p d2n phases lag1={lag1_d} lag2={lag2_d} freq={freq}

* one 20 uA unit each, reset released; set a has its own supply so that its current is read alone
iba iba 0 20u
ibb ibb 0 20u
ibc ibc 0 20u
ibd ibd 0 20u
xrota a0p a0n a1p a1n a2p a2n vdd rot_a iba vdd_a 0 rot_det
xrotb b0p b0n b1p b1n b2p b2n vdd rot_b ibb vdd 0 rot_det
xrotc c0p c0n c1p c1n c2p c2n vdd rot_c ibc vdd 0 rot_det
xrotd d0p d0n d1p d1n d2p d2n vdd rot_d ibd vdd 0 rot_det
crota rot_a 0 5f
crotb rot_b 0 5f
crotc rot_c 0 5f
crotd rot_d 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&step $&stop 0 $&step
rusage time accept
wrdata rot_rotation.txt v(rot_a) v(rot_b) v(rot_c) v(rot_d) i(vsa)
quit
.endc
.end
