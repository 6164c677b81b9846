* elvox notes: the four cores' load on VTUNE at rest, at 1 MHz, band 8

vdd vdd 0 {vdd}
vtune vtune 0 dc 0.30 ac 1
xbias vdd vdd ib_vco0 ib_vco1 ib_vco2 ib_vco3 vdd vdd vdd vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref
xvreg vdd vrefr vreg vdd 0 vreg
xring d0p d0n d1p d1n d2p d2n d3p d3n vtune vvar vg2 0 0 0 vdd ib_vco0 ib_vco1 ib_vco2 ib_vco3
+ vdd vreg vdd 0 vco_ring

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 0.9meg 1.1meg
let load = -imag(i(vtune))
wrdata vtune_030.txt load
alter vtune dc=0.55
ac lin 3 0.9meg 1.1meg
let load = -imag(i(vtune))
wrdata vtune_055.txt load
alter vtune dc=0.80
ac lin 3 0.9meg 1.1meg
let load = -imag(i(vtune))
wrdata vtune_080.txt load
rusage time
quit
.endc
.end
