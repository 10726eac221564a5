* vctrl: the mixer-only gain at the design point against VCTRL, in one transient
* The conversion bench's circuit runs with VCTRL held on each of nine equal steps from vctrl_high
* down to vctrl_low. The first step lasts t_first, to warm the block as the conversion bench does,
* and each later one t_hold after a ramp of t_ramp. The sweep runs downward, because the block warms
* up fastest at a high VCTRL. The post script measures each step over the windows that end with it,
* and reads the step times from the parameters below.

.param p_lo = {1e-3*pwr(10, plo_dbm/10)}
.param e_lo = {sqrt(8*50*p_lo/2)}
.param t_max = 0.2p
.param vctrl_steps = 9
.param t_first = 16n
.param t_hold = 8n
.param t_ramp = 100p
.param t_stop = {t_first + (vctrl_steps - 1)*t_hold}
.param dv = {(vctrl_high - vctrl_low)/(vctrl_steps - 1)}

xdut rfp rfn lop lon vctrl ifp ifn vdd 0 vband_mixer
vsup vdd 0 dc {vdd}
vctrl vctrl 0 pwl(0 0 {t_ramp} {vctrl_high}
+ {t_first} {vctrl_high} {t_first + t_ramp} {vctrl_high - dv}
+ {t_first + t_hold} {vctrl_high - dv} {t_first + t_hold + t_ramp} {vctrl_high - 2*dv}
+ {t_first + 2*t_hold} {vctrl_high - 2*dv} {t_first + 2*t_hold + t_ramp} {vctrl_high - 3*dv}
+ {t_first + 3*t_hold} {vctrl_high - 3*dv} {t_first + 3*t_hold + t_ramp} {vctrl_high - 4*dv}
+ {t_first + 4*t_hold} {vctrl_high - 4*dv} {t_first + 4*t_hold + t_ramp} {vctrl_high - 5*dv}
+ {t_first + 5*t_hold} {vctrl_high - 5*dv} {t_first + 5*t_hold + t_ramp} {vctrl_high - 6*dv}
+ {t_first + 6*t_hold} {vctrl_high - 6*dv} {t_first + 6*t_hold + t_ramp} {vctrl_high - 7*dv}
+ {t_first + 7*t_hold} {vctrl_high - 7*dv} {t_first + 7*t_hold + t_ramp} {vctrl_low})

vlop slop 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 0)
vlon slon 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

vrfp srcp 0 dc 0 sin(0 {e_rf/2} {f_rf} 0 0 0)
vrfn srcn 0 dc 0 sin(0 {e_rf/2} {f_rf} 0 0 180)
rsp srcp blockp {r_source/2}
rsn srcn blockn {r_source/2}
cblockp blockp rfp 10p
cblockn blockn rfn 10p

coutp ifp loadp 100p
coutn ifn loadn 100p
rloadp loadp 0 50
rloadn loadn 0 50

.options method=gear maxord=2
.tran {t_max} {t_stop} 0 {t_max}

.control
set filetype=binary
run
write vctrl.raw v(vctrl) v(rfp) v(rfn) v(xdut.holdp) v(xdut.holdn) v(loadp) v(loadn) v(xdut.gatep) v(xdut.gaten) v(xdut.vcm) i(vsup) v(xdut.xgp.bias) v(xdut.xgp.base) v(xdut.xgn.bias) v(xdut.xgn.base)
.endc
.end
