* elvox notes: supply transfer to bias_ref's oscillator biases with the ring's cores as load

vsup vdd 0 dc {vdd} ac 1
xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref
xvreg vdd vrefr vreg vdd 0 vreg

* the ring at rest, band 8, VTUNE on VMID; its drains reach VDD through the taps and coils
xring d0p d0n d1p d1n d2p d2n d3p d3n vmid vvar vg2 0 0 0 vdd ib_vco0 ib_vco1 ib_vco2 ib_vco3
+ vdd vreg vdd 0 vco_ring

* the other sinks on their unit diodes
xdcp ib_cp ib_cp vdd vdd sg13_lv_pmos w=4u l=1u
xdbuf ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u m=16
xddiv ib_div ib_div vdd vdd sg13_lv_pmos w=4u l=1u m=5
xdmon ib_mon ib_mon vdd vdd sg13_lv_pmos w=4u l=1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsup 1.13 1.27 0.01
wrdata bias_ac_op.txt v(vvar) v(vg2) v(vmid)
ac dec 20 100k 50meg
rusage time
let vvar_mag = abs(v(vvar))
let vg2_mag = abs(v(vg2))
let vmid_mag = abs(v(vmid))
wrdata bias_ac.txt vvar_mag vg2_mag vmid_mag
quit
.endc
.end
