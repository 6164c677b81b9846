* elvox notes: reference path delays, edges and current, and the converter alone

vdd vdd 0 {vdd}
vrb vdd vdd_rb 0
vcv vdd vdd_cv 0
vcs vdd vdd_cs 0
iref ib_ref 0 20u

* 0.8 Vpp sine through 50 ohm and 1 pF of pad a side, the quiet input terminated alike
vref refs 0 sin(0 0.4 125meg 0 0 0)
rrefp refs refp 50
cpadp refp 0 1p
rrefn refn 0 50
cpadn refn 0 1p
xrefbuf refp refn refcp refcn ib_ref vdd_rb 0 ref_buf
xrefck refcp refcn ref_ck vdd_cv 0 cml2cmos
xffref q_ref qb_ref ref_ck vdd vdd vdd 0 sg13g2_dfrbp_1

* the converter alone from a 125 MHz sine of 0.2 V a side through 1 kohm a side
vsp sp 0 sin(1.0 0.2 125meg 0 0 0)
vsn sn 0 sin(1.0 -0.2 125meg 0 0 0)
rsp sp cinp 1k
rsn sn cinn 1k
xconv cinp cinn conv_ck vdd_cs 0 cml2cmos
xffconv q_conv qb_conv conv_ck vdd vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 200n 0 5p
rusage time accept
wrdata ref_path.txt v(refs) v(refcp,refcn) v(ref_ck) v(sp,sn) v(conv_ck) i(vrb) i(vcv) i(vcs)
quit
.endc
.end
