* elvox loop bench: pump current at ICP code 4 with VCTRL forced
.param vctrl=0.55

vdd vdd 0 {vdd}

* bias, with the sinks that feed other blocks returned to the supply
xbias vdd ib_cp vdd vdd vdd vdd vdd vdd vdd vmidl vmid vmidh vvar vg2 vdd 0 bias_ref
xcp up upb dn dnb hold hold_sel0 hold_sel1 vmidl vmid vmidh icp0 icp1 icp2 ib_cp vctrl vdd 0 cp
vctrl vctrl 0 {vctrl}

* UP on for the first 500 ns, DN for the next
vup up_s 0 pwl(0 {vdd} 500n {vdd} 501n 0)
rup up_s up 100
vupb upb_s 0 pwl(0 0 500n 0 501n {vdd})
rupb upb_s upb 100
vdn dn_s 0 pwl(0 0 500n 0 501n {vdd})
rdn dn_s dn 100
vdnb dnb_s 0 pwl(0 {vdd} 500n {vdd} 501n 0)
rdnb dnb_s dnb 100

* code 4, hold off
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1u 0 5n
rusage time
wrdata loop_pump.txt i(vctrl)
quit
.endc
.end
