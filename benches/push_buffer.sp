* elvox pushing: phase buffer delay against a supply sine
.param tone_a=0
.param tone_b=0
.param freq_a=25meg
.param freq_b=50meg
.param swing=0.35
.param stop=40n
.csparam stop={stop}

* supply with two tones
vdd vdd_a 0 sin({vdd} {tone_a} {freq_a} 0 0 0)
vdd_b vdd vdd_a sin(0 {tone_b} {freq_b} 0 0 0)

* bias and the rail
xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_rest ib_div ib_mon vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref
xvreg vdd vrefr vreg vdd 0 vreg

* tank drains at 4 GHz, centred on VREG as the coils' centre taps hold them
vinp inp_s vreg sin(0 {swing} 4g 0 0 0)
vinn inn_s vreg sin(0 {-swing} 4g 0 0 0)
rinp inp_s inp 50
rinn inn_s inn 50

* buffer with one unit for its own diode, and one phase's load: driver, its replica, rotation
* latch replica and the track-and-hold
ibuf ib_buf 0 20u
xbuf inp inn php phn ib_buf vreg vdd 0 ph_buf
idrv ib_drv 0 20u
xdrv php phn rp rn ib_drv vdd 0 div_drv
xload rp rn vdd 0 div_load
xrot php phn vdd 0 rot_load
clp php 0 30f
cln phn 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2.5p $&stop 0 2.5p
rusage time accept
let in = v(inp,inn)
let out = v(php,phn)
wrdata push_buffer.txt in out v(vdd)
quit
.endc
.end
