* elvox pushing: reference and feedback path delays against a supply sine
.param tone_a=0
.param tone_b=0
.param freq_a=5meg
.param freq_b=25meg
.param stop=400n
.csparam stop={stop}

* supply with two tones
vdd vdd_a 0 sin({vdd} {tone_a} {freq_a} 0 0 0)
vdd_b vdd vdd_a sin(0 {tone_b} {freq_b} 0 0 0)

* one 20 uA unit for each block's own diode
iref ib_ref 0 20u
ifb ib_fb 0 20u

* reference path: 0.8 Vpp sine through 50 ohm and 1 pF of pad a side
* The sine starts at its trough, so that its running mean stays near zero and leaves no offset on
* ref_buf's input coupling. SIN holds that value through the operating point, which the step
* source cancels until the transient starts.
vref refs_sine 0 sin(0 0.4 125meg 0 0 270)
vrefstart refs refs_sine pulse(0.4 0 0 1p 1p 1 2)
rrefp refs refp 50
cpadp refp 0 1p
rrefn refn 0 50
cpadn refn 0 1p
xrefbuf refp refn refcp refcn ib_ref vdd 0 ref_buf
xrefck refcp refcn ref_ck vdd 0 cml2cmos
cref ref_ck 0 5f

* 1 GHz CML clock as a divider stage drives it: 0.4 mA steered between two 1 kohm loads to VDD
xrckp vdd ckp 0 rppd w=1u l=3.7u
xrckn vdd ckn 0 rppd w=1u l=3.7u
ickp ckp 0 pulse(0 0.4m 0 50p 50p 450p 1n)
ickn ckn 0 pulse(0.4m 0 0 50p 50p 450p 1n)
cckp ckp 0 5f
cckn ckn 0 5f

* Q8 from the divider, rising a quarter clock cycle after a clock edge once every 8 ns
vq8 q8_s 0 pulse(0 {vdd} 0.25n 50p 50p 3.95n 8n)
rq8 q8_s q8 1k

* feedback path
xretime q8 ckp ckn fbp fbn ib_fb vdd 0 retime
xfbck fbp fbn fb_ck vdd 0 cml2cmos
cfb fb_ck 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&stop 0 10p
rusage time accept
wrdata push_paths.txt v(ref_ck) v(fb_ck) v(vdd)
quit
.endc
.end
