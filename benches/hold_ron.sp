* elvox notes: on-resistance of the pump's hold gates, one pump for each selection

vdd vdd 0 {vdd}
xbias vdd ib_cp0 ib_cp1 ib_cp2 vdd vdd vdd vdd vdd vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref

* HOLD high with the detector's outputs idle, HOLD_SEL 00, 01 and 10
xcp0 0 vdd 0 vdd vdd 0 0 vmidl vmid vmidh 0 0 vdd ib_cp0 vctrl0 vdd 0 cp
xcp1 0 vdd 0 vdd vdd vdd 0 vmidl vmid vmidh 0 0 vdd ib_cp1 vctrl1 vdd 0 cp
xcp2 0 vdd 0 vdd vdd 0 vdd vmidl vmid vmidh 0 0 vdd ib_cp2 vctrl2 vdd 0 cp

* the same current forced into each VCTRL
iforce 0 sense dc 0
vsense sense vctrl0 0
fcopy1 0 vctrl1 vsense 1
fcopy2 0 vctrl2 vsense 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iforce -1u 1u 0.5u
rusage time
let gate0 = v(vctrl0) - v(vmid)
let gate1 = v(vctrl1) - v(vmidl)
let gate2 = v(vctrl2) - v(vmidh)
wrdata hold_ron.txt gate0 gate1 gate2
quit
.endc
.end
