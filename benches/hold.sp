* elvox notes: hold selection settling, from VCTRL at 0.30 V through VMID, VMIDL, VMIDH and back

vdd vdd 0 {vdd}
xbias vdd ib_cp vdd vdd vdd vdd vdd vdd vdd vmidl vmid vmidh vvar vg2 vrefr vdd 0 bias_ref
xcp up upb dn dnb hold hold_sel0 hold_sel1 vmidl vmid vmidh 0 0 vdd ib_cp vctrl vdd 0 cp
xlpf vctrl vtune vdd 0 lpf
* the four cores' load on VTUNE, about 1.3 pF
xload vtune 0 cap_cmim w=29u l=29u

* UP held on throughout, so that HOLD alone keeps it off VCTRL
vup up_s 0 {vdd}
rup up_s up 100
vupb upb_s 0 0
rupb upb_s upb 100
vdn dn_s 0 0
rdn dn_s dn 100
vdnb dnb_s 0 {vdd}
rdnb dnb_s dnb 100
vhold hold_s 0 {vdd}
rhold hold_s hold 100

* HOLD_SEL 00, 01, 10, 11, 00, 8 us each
vsel0 sel0_s 0 pwl(0 0 8u 0 8.001u {vdd} 16u {vdd} 16.001u 0 24u 0 24.001u {vdd} 32u {vdd} 32.001u 0)
rsel0 sel0_s hold_sel0 100
vsel1 sel1_s 0 pwl(0 0 16u 0 16.001u {vdd} 32u {vdd} 32.001u 0)
rsel1 sel1_s hold_sel1 100

.ic v(vctrl)=0.3 v(vtune)=0.3 v(xlpf.zero)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 40u 0 5n
rusage time accept
wrdata hold.txt v(vctrl) v(vtune) v(vmidl) v(vmid) v(vmidh)
quit
.endc
.end
