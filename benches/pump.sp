* elvox pump current and up/down balance over the control window

vdd vdd 0 {vdd}

* bias, with the sinks that feed other blocks returned to the supply
xbias vdd ib_cp vdd vdd vdd vdd vdd vdd vdd vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref

* pump, control voltage forced
xcp up upb dn dnb hold hold_sel0 hold_sel1 vmidl vmid vmidh icp0 icp1 icp2 ib_cp vctrl vdd 0 cp

* A transient staircase stands in for a DC sweep. At ss and -40 C bias_ref has a second,
* zero-current solution, which a DC sweep can fall into whenever it solves afresh.
* Each 3.5 us segment steps VCTRL from 0.30 to 0.80 V in 500 ns levels with 100 ns ramps,
* so that the replica loop, lightly damped at ff_cold, settles. UP is on in even segments
* and DN in odd ones, and the code advances every two segments.
vctrl vctrl 0 pwl(0n 0.80 100n 0.30 500n 0.30 600n 0.40 1000n 0.40 1100n 0.50 1500n 0.50 1600n 0.55 2000n 0.55
+ 2100n 0.60 2500n 0.60 2600n 0.70 3000n 0.70 3100n 0.80 3500n 0.80) r=0

* detector outputs
vup up_s 0 pulse({vdd} 0 3.5u 1n 1n 3.499u 7u)
rup up_s up 100
vupb upb_s 0 pulse(0 {vdd} 3.5u 1n 1n 3.499u 7u)
rupb upb_s upb 100
vdn dn_s 0 pulse(0 {vdd} 3.5u 1n 1n 3.499u 7u)
rdn dn_s dn 100
vdnb dnb_s 0 pulse({vdd} 0 3.5u 1n 1n 3.499u 7u)
rdnb dnb_s dnb 100

* code bits
vicp0 icp0_s 0 pulse(0 {vdd} 7u 1n 1n 6.999u 14u)
ricp0 icp0_s icp0 100
vicp1 icp1_s 0 pulse(0 {vdd} 14u 1n 1n 13.999u 28u)
ricp1 icp1_s icp1 100
vicp2 icp2_s 0 pulse(0 {vdd} 28u 1n 1n 27.999u 56u)
ricp2 icp2_s icp2 100

* hold off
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
tran 5n 56u 0 10n
rusage time accept
wrdata pump.txt i(vctrl) v(vctrl) v(vmidl) v(vmid) v(vmidh)
quit
.endc
.end
