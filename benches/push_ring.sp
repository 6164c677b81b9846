* elvox pushing: ring frequency against the supply and its bias nodes
.param bit0=0
.param bit1=0
.param bit2=0
.param bit3=1
.param vtune_v=0.55
.param step_vdd=0
.param tone_a=0
.param tone_b=0
.param freq_a=25meg
.param freq_b=50meg
.param kick=200u
.param spread=0
.param stop=10n
.csparam stop={stop}

* supply with its step or its two tones
vdd vdd_a 0 sin({vdd+step_vdd} {tone_a} {freq_a} 0 0 0)
vdd_b vdd vdd_a sin(0 {tone_b} {freq_b} 0 0 0)

* ring, bias and phase buffers
xbias vdd ib_cp ib_vco0 ib_vco1 ib_vco2 ib_vco3 ib_buf ib_div ib_mon vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref
xvreg vdd vrefr vreg vdd 0 vreg
xring d0p d0n d1p d1n d2p d2n d3p d3n vtune vvar vg2 b0 b1 b2 b3 ib_vco0 ib_vco1 ib_vco2 ib_vco3 ring_en vreg vdd 0 vco_ring
xbuf0 d0p d0n ph0p ph0n ib_buf vreg vdd 0 ph_buf
xbuf1 d1p d1n ph1p ph1n ib_buf vreg vdd 0 ph_buf
xbuf2 d2p d2n ph2p ph2n ib_buf vreg vdd 0 ph_buf
xbuf3 d3p d3n ph3p ph3n ib_buf vreg vdd 0 ph_buf
xbuf4 d0n d0p ph4p ph4n ib_buf vreg vdd 0 ph_buf
xbuf5 d1n d1p ph5p ph5n ib_buf vreg vdd 0 ph_buf
xbuf6 d2n d2p ph6p ph6n ib_buf vreg vdd 0 ph_buf
xbuf7 d3n d3p ph7p ph7n ib_buf vreg vdd 0 ph_buf

* The phase tree stops at its buffers, which are all the tanks see. Each output carries 60 fF
* for its divider driver, rotation replica and track-and-hold, and the drivers' unit diodes stay
* on ib_buf so that each buffer keeps its share of the bias.
xunit0 ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit1 ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit2 ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit3 ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit4 ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit5 ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit6 ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xunit7 ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=1
cl0p ph0p 0 60f
cl0n ph0n 0 60f
cl1p ph1p 0 60f
cl1n ph1n 0 60f
cl2p ph2p 0 60f
cl2n ph2n 0 60f
cl3p ph3p 0 60f
cl3n ph3n 0 60f
cl4p ph4p 0 60f
cl4n ph4n 0 60f
cl5p ph5p 0 60f
cl5n ph5n 0 60f
cl6p ph6p 0 60f
cl6n ph6n 0 60f
cl7p ph7p 0 60f
cl7n ph7n 0 60f

* band, enable, control voltage and the start
vb0 b0_s 0 {bit0*vdd}
rb0 b0_s b0 100
vb1 b1_s 0 {bit1*vdd}
rb1 b1_s b1 100
vb2 b2_s 0 {bit2*vdd}
rb2 b2_s b2 100
vb3 b3_s 0 {bit3*vdd}
rb3 b3_s b3 100
ven ring_en_s 0 {vdd}
ren ring_en_s ring_en 100
vtune vtune_s 0 {vtune_v}
rtune vtune_s vtune 10
ikick 0 d0p pwl(0 0 0.1n 0 0.2n {kick} 0.5n {kick} 0.6n 0)

* The band probes start the ring with a 50 ps pulse across every tank instead (spread), each core
* 31 ps (45 degrees) after the one before, which reaches nearly the full swing within 1 ns.
ikick0 d0n d0p pwl(0 0 100p 0 110p {spread} 150p {spread} 160p 0)
ikick1 d1n d1p pwl(0 0 131p 0 141p {spread} 181p {spread} 191p 0)
ikick2 d2n d2p pwl(0 0 162p 0 172p {spread} 212p {spread} 222p 0)
ikick3 d3n d3p pwl(0 0 193p 0 203p {spread} 243p {spread} 253p 0)

* probes on the bias nodes and a small current into one of them, written by the step
.include push_probes.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p $&stop 0 5p
rusage time accept
wrdata push_ring.txt v(d0p,d0n) $probes
quit
.endc
.end
