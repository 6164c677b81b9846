* elvox notes: bias_ref start after a supply ramp with EN high, or after an EN edge
.param supply_start=0
.param en_rise=1n
.param stop=25u
.csparam stop={stop}

* supply ramps over 1 us from supply_start; EN follows from en_rise to en_rise + 1 us
vsup vdd 0 pwl(0 {supply_start} 1u {vdd})
ven en 0 pwl(0 0 {en_rise} 0 {en_rise + 10n} {vdd})
xbias en ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref

* each sink on its count of unit pmos diodes
xdcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=4u l=1u
xdbuf ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u m=16
xddiv ib_div ib_div vdd vdd sg13_lv_pmos w=4u l=1u m=5
xdv0 ib_vco0 ib_vco0 vdd vdd sg13_lv_pmos w=4u l=1u
xdv1 ib_vco1 ib_vco1 vdd vdd sg13_lv_pmos w=4u l=1u
xdv2 ib_vco2 ib_vco2 vdd vdd sg13_lv_pmos w=4u l=1u
xdv3 ib_vco3 ib_vco3 vdd vdd sg13_lv_pmos w=4u l=1u
xdmon ib_mon ib_mon vdd vdd sg13_lv_pmos w=4u l=1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop 0 20n
rusage time accept
wrdata bias_start.txt v(vmid) v(vvar) v(vg2) v(vdd) v(en)
quit
.endc
.end
