* elvox rail: vreg's start after an EN edge and after a supply ramp, at 5 and 25 mA
.param light=96
.param heavy=482
.param edge=1u
.param stop=8u
.csparam stop={stop}

* EN edge on a steady supply, bias_ref and vreg enabled together as in the chip
vsupe vdde 0 {vdd}
ven en_s 0 pwl(0 0 {edge} 0 {edge + 10n} {vdd})
ren en_s en 100
xbiase5 en ib_cp_e5 vdde vdde vdde vdde vdde vdde vdde vmidl_e5 vmid_e5 vmidh_e5 vvar_e5 vg2_e5 vrefr_e5 vdde 0 bias_ref
xrege5 en vrefr_e5 vreg_e5 vdde 0 vreg
irefe5 vdde nref_e5 50u
xdiodee5 nref_e5 nref_e5 0 0 sg13_lv_nmos w=10u l=4u
xsinke5 vreg_e5 nref_e5 0 0 sg13_lv_nmos w=10u l=4u m={light}
xbiase25 en ib_cp_e25 vdde vdde vdde vdde vdde vdde vdde vmidl_e25 vmid_e25 vmidh_e25 vvar_e25 vg2_e25 vrefr_e25 vdde 0 bias_ref
xrege25 en vrefr_e25 vreg_e25 vdde 0 vreg
irefe25 vdde nref_e25 50u
xdiodee25 nref_e25 nref_e25 0 0 sg13_lv_nmos w=10u l=4u
xsinke25 vreg_e25 nref_e25 0 0 sg13_lv_nmos w=10u l=4u m={heavy}

* supply ramp over 1 us with EN on the supply
vsupr vddr 0 pwl(0 0 1u {vdd})
xbiasr5 vddr ib_cp_r5 vddr vddr vddr vddr vddr vddr vddr vmidl_r5 vmid_r5 vmidh_r5 vvar_r5 vg2_r5 vrefr_r5 vddr 0 bias_ref
xregr5 vddr vrefr_r5 vreg_r5 vddr 0 vreg
irefr5 vddr nref_r5 50u
xdioder5 nref_r5 nref_r5 0 0 sg13_lv_nmos w=10u l=4u
xsinkr5 vreg_r5 nref_r5 0 0 sg13_lv_nmos w=10u l=4u m={light}
xbiasr25 vddr ib_cp_r25 vddr vddr vddr vddr vddr vddr vddr vmidl_r25 vmid_r25 vmidh_r25 vvar_r25 vg2_r25 vrefr_r25 vddr 0 bias_ref
xregr25 vddr vrefr_r25 vreg_r25 vddr 0 vreg
irefr25 vddr nref_r25 50u
xdioder25 nref_r25 nref_r25 0 0 sg13_lv_nmos w=10u l=4u
xsinkr25 vreg_r25 nref_r25 0 0 sg13_lv_nmos w=10u l=4u m={heavy}

* As the start-up turns the pnp branches on, the step can shrink to 1e-20 s and stop the run, with
* the default gmin and with 1e-11 S. A 1 Tohm shunt on every node (1 pA at 1 V) lets it through.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n $&stop 0 20n
rusage time accept
wrdata vreg_start.txt v(vreg_e5) v(vreg_e25) v(vreg_r5) v(vreg_r25) v(xrege5.g) v(xrege25.g) v(xregr5.g) v(xregr25.g) v(vdde) v(vddr) v(en)
quit
.endc
.end
