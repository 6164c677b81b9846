* elvox notes: bias_ref operating point against supply and temperature, and with EN low

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref

* each sink on its count of unit pmos diodes, read through its own source
vmcp dcp ib_cp 0
xdcp dcp dcp vdd vdd sg13_lv_pmos w=4u l=1u
vmbuf dbuf ib_buf 0
xdbuf dbuf dbuf vdd vdd sg13_lv_pmos w=4u l=1u m=16
vmdiv ddiv ib_div 0
xddiv ddiv ddiv vdd vdd sg13_lv_pmos w=4u l=1u m=5
vmv0 dv0 ib_vco0 0
xdv0 dv0 dv0 vdd vdd sg13_lv_pmos w=4u l=1u
vmv1 dv1 ib_vco1 0
xdv1 dv1 dv1 vdd vdd sg13_lv_pmos w=4u l=1u
vmv2 dv2 ib_vco2 0
xdv2 dv2 dv2 vdd vdd sg13_lv_pmos w=4u l=1u
vmv3 dv3 ib_vco3 0
xdv3 dv3 dv3 vdd vdd sg13_lv_pmos w=4u l=1u
vmmon dmon ib_mon 0
xdmon dmon dmon vdd vdd sg13_lv_pmos w=4u l=1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsup 1.14 1.26 0.01
wrdata bias_vdd.txt i(vmcp) i(vmbuf) i(vmdiv) i(vmv0) i(vmv1) i(vmv2) i(vmv3) i(vmmon) v(vmidl) v(vmid) v(vmidh) v(vvar) v(vg2) i(vsup)
dc temp -40 125 1
wrdata bias_temp.txt i(vmcp) v(vmid)
alter ven dc=0
dc vsup 1.14 1.26 0.01
wrdata bias_off.txt i(vsup)
rusage time
quit
.endc
.end
