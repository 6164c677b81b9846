* elvox notes: input capacitance of the phase loads and the inputs they copy, at 4 GHz
.param freq=4g
.param stop=5n
.csparam stop={stop}
.csparam step={1 / (200 * freq)}

vdd vdd 0 {vdd}

* ideal phases of 0.2 V a side around 0.67 V, PH1 and PH2 lagging by 45 and 90 degrees;
* every input has its own source, so that its current is read alone
.subckt phase p n lag=0 freq=4g
vp p 0 sin(0.67 0.2 {freq} 0 0 {90 - lag})
vn n 0 sin(0.67 0.2 {freq} 0 0 {270 - lag})
.ends phase

* rot_det's clock and data inputs
xrck0 rck0p rck0n phase lag=0 freq={freq}
xrd1 rd1p rd1n phase lag=45 freq={freq}
xrd2 rd2p rd2n phase lag=90 freq={freq}
irot ibrot 0 20u
xrot rck0p rck0n rd1p rd1n rd2p rd2n vdd rot ibrot vdd 0 rot_det
crot rot 0 5f

* the copies
xrl rlp rln phase lag=0 freq={freq}
xrotload rlp rln vdd 0 rot_load
xrdl rdlp rdln phase lag=45 freq={freq}
xrotdload rdlp rdln vdd 0 rot_dload

* div2_cml's clock input and its copy
xdck dckp dckn phase lag=0 freq={freq}
idiv ibdiv 0 20u
xdiv dckp dckn dqp dqn ibdiv vdd 0 div2_cml
xdl dlp dln phase lag=0 freq={freq}
xdivload dlp dln vdd 0 div_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&step $&stop 0 $&step
rusage time accept
wrdata admittance.txt v(rck0p) i(v.xrck0.vp) v(rd1p) i(v.xrd1.vp) v(rd2p) i(v.xrd2.vp) v(rlp) i(v.xrl.vp)
+ v(rdlp) i(v.xrdl.vp) v(dckp) i(v.xdck.vp) v(dlp) i(v.xdl.vp)
quit
.endc
.end
