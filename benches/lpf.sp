* lpf: filter values at the corner from its port admittances
.param vbias=0.55

* both ports driven alike, so R3 carries no signal
xsame ctrl_same tune_same vdd 0 lpf
vctrl_same ctrl_same 0 dc {vbias} ac 1
vtune_same tune_same 0 dc {vbias} ac 1

* VTUNE held, so R3 alone joins the ports
xheld ctrl_held tune_held vdd 0 lpf
vctrl_held ctrl_held 0 dc {vbias} ac 1
vtune_held tune_held 0 dc {vbias} ac 0

vsupply vdd 0 dc {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100k 2meg
rusage time
let ctrl_re = real(-i(vctrl_same))
let ctrl_im = imag(-i(vctrl_same))
let tune_im = imag(-i(vtune_same))
let zero_re = real(v(xsame.zero))
let zero_im = imag(v(xsame.zero))
let held_re = real(i(vtune_held))
wrdata lpf.txt ctrl_re ctrl_im tune_im zero_re zero_im held_re
.endc
.end
