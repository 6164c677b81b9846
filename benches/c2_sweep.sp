* elvox c2 sweep: ring mode, coupling gain and tank against the gate-side capacitor
.param c2_side=6.3u
.param bit0=0
.param bit1=0
.param bit2=0
.param bit3=1
.param vtune_v=0.55
.param enable=1
.param kick=1m
.param burst=0
.param burst_freq=8g
.param analysis=0
.param stop=15n
.csparam stop={stop}
.csparam analysis={analysis}

* The gate-side capacitor is a parameter of a copy of the core and ring that the sweep
* writes beside this deck, because the cells in the library fix it.
.include c2_cells.spice

vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}

* ring, bias and the phase buffers that load the drains
* The buffers' own loads are left at the track-and-hold's 30 fF. The divider drivers behind
* them cost a third of the run time and move the drain load by little.
xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref
xvreg vdd vrefr vreg vdd 0 vreg
xring d0p d0n d1p d1n d2p d2n d3p d3n vtune vvar vg2 b0 b1 b2 b3 ib_vco0 ib_vco1 ib_vco2 ib_vco3 ring_en vreg vdd_ring 0
+ vco_ring_c2 c2_side={c2_side}
xbuf0 d0p d0n ph0p ph0n ib_buf vreg vdd 0 ph_buf
xbuf1 d1p d1n ph1p ph1n ib_buf vreg vdd 0 ph_buf
xbuf2 d2p d2n ph2p ph2n ib_buf vreg vdd 0 ph_buf
xbuf3 d3p d3n ph3p ph3n ib_buf vreg vdd 0 ph_buf
xbuf4 d0n d0p ph4p ph4n ib_buf vreg vdd 0 ph_buf
xbuf5 d1n d1p ph5p ph5n ib_buf vreg vdd 0 ph_buf
xbuf6 d2n d2p ph6p ph6n ib_buf vreg vdd 0 ph_buf
xbuf7 d3n d3p ph7p ph7n ib_buf vreg vdd 0 ph_buf

* track-and-hold load
cl0p ph0p 0 30f
cl0n ph0n 0 30f
cl1p ph1p 0 30f
cl1n ph1n 0 30f
cl2p ph2p 0 30f
cl2n ph2n 0 30f
cl3p ph3p 0 30f
cl3n ph3n 0 30f
cl4p ph4p 0 30f
cl4n ph4n 0 30f
cl5p ph5p 0 30f
cl5n ph5n 0 30f
cl6p ph6p 0 30f
cl6n ph6n 0 30f
cl7p ph7p 0 30f
cl7n ph7n 0 30f

* band, enable and control voltage
vb0 b0_s 0 {bit0*vdd}
rb0 b0_s b0 100
vb1 b1_s 0 {bit1*vdd}
rb1 b1_s b1 100
vb2 b2_s 0 {bit2*vdd}
rb2 b2_s b2 100
vb3 b3_s 0 {bit3*vdd}
rb3 b3_s b3 100
ven ring_en_s 0 {enable*vdd}
ren ring_en_s ring_en 100
vtune vtune_s 0 {vtune_v}
rtune vtune_s vtune 10

* start from rest
* The kick lasts 20 ps so that its spectrum is flat past the doubled mode, and the modes
* compete on their own gain. The burst drives the doubled mode first and dies out within 3 ns.
ikick 0 d0p pwl(0 0 0.1n 0 0.105n {kick} 0.12n {kick} 0.125n 0)
iburst d0n d0p sin(0 {burst} {burst_freq} 0.1n 1.5g 0)

* drain-side impedance with the ring disabled
iprobe d0n d0p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if analysis = 0
  save all @n.xring.xcore0.xm3.nsg13_lv_nmos[ids] @n.xring.xcore0.xm4.nsg13_lv_nmos[ids] @n.xring.xcore1.xm3.nsg13_lv_nmos[ids] @n.xring.xcore1.xm4.nsg13_lv_nmos[ids] @n.xring.xcore2.xm3.nsg13_lv_nmos[ids] @n.xring.xcore2.xm4.nsg13_lv_nmos[ids] @n.xring.xcore3.xm3.nsg13_lv_nmos[ids] @n.xring.xcore3.xm4.nsg13_lv_nmos[ids]
  tran 5p $&stop 0 5p
  wrdata c2_sweep.txt v(d0p,d0n) v(d1p,d1n) v(d2p,d2n) v(d3p,d3n) v(xring.g0p,xring.g0n) v(xring.g1p,xring.g1n) v(xring.g2p,xring.g2n) v(xring.g3p,xring.g3n) i(vring) @n.xring.xcore0.xm3.nsg13_lv_nmos[ids] @n.xring.xcore0.xm4.nsg13_lv_nmos[ids] @n.xring.xcore1.xm3.nsg13_lv_nmos[ids] @n.xring.xcore1.xm4.nsg13_lv_nmos[ids] @n.xring.xcore2.xm3.nsg13_lv_nmos[ids] @n.xring.xcore2.xm4.nsg13_lv_nmos[ids] @n.xring.xcore3.xm3.nsg13_lv_nmos[ids] @n.xring.xcore3.xm4.nsg13_lv_nmos[ids]
else
  ac lin 761 1g 20g
  let z_re = real(v(d0p,d0n))
  let z_im = imag(v(d0p,d0n))
  wrdata c2_tank.txt z_re z_im
end
rusage time accept
quit
.endc
.end
