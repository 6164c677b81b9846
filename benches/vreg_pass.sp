* elvox notes: vreg's pass device at 25 mA with 0.85 V on its drain, for three widths
.param rail=0.85

vsup vdd 0 {vdd}
vrail rail 0 {rail}
vgate gate 0 0.5
vm2 rail d2 0
xp2 d2 gate vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=200
vm3 rail d3 0
xp3 d3 gate vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=300
vm4 rail d4 0
xp4 d4 gate vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @n.xp2.nsg13_lv_pmos[vdss] @n.xp3.nsg13_lv_pmos[vdss] @n.xp4.nsg13_lv_pmos[vdss]
dc vgate 0.2 0.9 0.002
let vdsat2 = @n.xp2.nsg13_lv_pmos[vdss]
let vdsat3 = @n.xp3.nsg13_lv_pmos[vdss]
let vdsat4 = @n.xp4.nsg13_lv_pmos[vdss]
wrdata vreg_pass.txt i(vm2) i(vm3) i(vm4) vdsat2 vdsat3 vdsat4
rusage time
quit
.endc
.end
