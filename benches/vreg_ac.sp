* elvox rail: operating point, supply rejection, loop gain and output noise of vreg
.param light=96
.param heavy=482

* Each load is a sink of kit nmos mirrored from 50 uA, 96 times (5 mA) or 482 times (25 mA),
* so that the rail sees a current source as it does in the ring's taps and buffers.

* rejection and noise, each with its own bias_ref on a supply that carries the ripple
vsupa vdda 0 dc {vdd} ac 1
xbiasa5 vdda ib_cp_a5 vdda vdda vdda vdda vdda vdda vdda vmidl_a5 vmid_a5 vmidh_a5 vvar_a5 vg2_a5 vrefr_a5 vdda 0 bias_ref
xrega5 vdda vrefr_a5 vreg_a5 vdda 0 vreg
irefa5 vdda nref_a5 50u
xdiodea5 nref_a5 nref_a5 0 0 sg13_lv_nmos w=10u l=4u
xsinka5 vreg_a5 nref_a5 0 0 sg13_lv_nmos w=10u l=4u m={light}
xbiasa25 vdda ib_cp_a25 vdda vdda vdda vdda vdda vdda vdda vmidl_a25 vmid_a25 vmidh_a25 vvar_a25 vg2_a25 vrefr_a25 vdda 0 bias_ref
xrega25 vdda vrefr_a25 vreg_a25 vdda 0 vreg
irefa25 vdda nref_a25 50u
xdiodea25 nref_a25 nref_a25 0 0 sg13_lv_nmos w=10u l=4u
xsinka25 vreg_a25 nref_a25 0 0 sg13_lv_nmos w=10u l=4u m={heavy}

* loop gain, on copies of vreg whose feedback is opened at the pair's gate by a 1 V source
vsupb vddb 0 dc {vdd}
xbiasb vddb ib_cp_b vddb vddb vddb vddb vddb vddb vddb vmidl_b vmid_b vmidh_b vvar_b vg2_b vrefr_b vddb 0 bias_ref
xregb5 vddb vrefr_b vreg_b5 vddb 0 vreg_open
irefb5 vddb nref_b5 50u
xdiodeb5 nref_b5 nref_b5 0 0 sg13_lv_nmos w=10u l=4u
xsinkb5 vreg_b5 nref_b5 0 0 sg13_lv_nmos w=10u l=4u m={light}
xregb25 vddb vrefr_b vreg_b25 vddb 0 vreg_open
irefb25 vddb nref_b25 50u
xdiodeb25 nref_b25 nref_b25 0 0 sg13_lv_nmos w=10u l=4u
xsinkb25 vreg_b25 nref_b25 0 0 sg13_lv_nmos w=10u l=4u m={heavy}
.include vreg_open.spice

vsweep sweep 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, repeated over a dummy sweep so that the table has rows and a scale
save all
+ @n.xrega25.xmpass.nsg13_lv_pmos[vds] @n.xrega25.xmpass.nsg13_lv_pmos[vdss]
+ @n.xsinka5.nsg13_lv_nmos[ids] @n.xsinka25.nsg13_lv_nmos[ids]
dc vsweep 0 2 1
let vds25 = @n.xrega25.xmpass.nsg13_lv_pmos[vds]
let vdsat25 = @n.xrega25.xmpass.nsg13_lv_pmos[vdss]
let load5 = @n.xsinka5.nsg13_lv_nmos[ids]
let load25 = @n.xsinka25.nsg13_lv_nmos[ids]
wrdata vreg_op.txt v(vreg_a5) v(vreg_a25) v(vrefr_a5) vds25 vdsat25 load5 load25

ac dec 20 10k 1g
let re_rail5 = real(v(vreg_a5))
let im_rail5 = imag(v(vreg_a5))
let re_rail25 = real(v(vreg_a25))
let im_rail25 = imag(v(vreg_a25))
let loop5 = -v(xregb5.fb) / v(xregb5.fbin)
let loop25 = -v(xregb25.fb) / v(xregb25.fbin)
let re_loop5 = real(loop5)
let im_loop5 = imag(loop5)
let re_loop25 = real(loop25)
let im_loop25 = imag(loop25)
wrdata vreg_ac.txt re_rail5 im_rail5 re_rail25 im_rail25 re_loop5 im_loop5 re_loop25 im_loop25

noise v(vreg_a5) vsupa dec 10 10k 100meg
setplot noise1
let noise5 = onoise_spectrum
wrdata vreg_noise5.txt noise5
noise v(vreg_a25) vsupa dec 10 10k 100meg
setplot noise3
let noise25 = onoise_spectrum
wrdata vreg_noise25.txt noise25
rusage time
quit
.endc
.end
