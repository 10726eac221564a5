* vctrl: the mixer-only gain at the design point against VCTRL, in one transient
* The conversion bench's circuit runs with VCTRL held on each of nine equal steps from vctrl_high
* down to vctrl_low. The first step lasts t_first and each later one t_hold after a ramp of t_ramp.
* The sweep runs downward, because the block warms up fastest at a high VCTRL. The post script
* measures each step over the windows that end with it, and reads the step times from the
* parameters below.
*
* Warm start. A pre-run of 15 ns at a 1 ps step holds VCTRL at vctrl_high, starts from the
* operating point and ends on a whole period of the tones' grid. wrnodev then writes every node's
* voltage, the npn13G2 thermal nodes among them, as .ic lines, and the deck sources itself under
* them with warm = 1, which starts VCTRL at vctrl_high and the steps at t_first. The fine
* transient runs from that state. Only the first step starts warm, so each later one lasts
* t_hold, which leaves a thermal time constant between its first passing window and its last
* judged one. signoff and the project's runners both write the deck as run.sp in the run's
* folder.

.param p_lo = {1e-3*pwr(10, plo_dbm/10)}
.param e_lo = {sqrt(8*50*p_lo)}
.param warm = 0
.param t_max = 0.2p
.param vctrl_steps = 9
* The first step holds the fine record that runs/band_warmup.md asks for, rounded up to a whole
* ns, and each later one a thermal time constant after its first passing window
.param t_first = 6n
.param t_hold = 23n
.param t_ramp = 100p
.param t_stop = {t_first + (vctrl_steps - 1)*t_hold}
* In the pre-run the steps start after its end
.param t_begin = {t_first + (1 - warm)*1u}
.param dv = {(vctrl_high - vctrl_low)/(vctrl_steps - 1)}

xdut rfp rfn lop lon vctrl ifp ifn vdd 0 vband_mixer
vsup vdd 0 dc {vdd}
vctrl vctrl 0 pwl(0 {warm*vctrl_high} {t_ramp} {vctrl_high}
+ {t_begin} {vctrl_high} {t_begin + t_ramp} {vctrl_high - dv}
+ {t_begin + t_hold} {vctrl_high - dv} {t_begin + t_hold + t_ramp} {vctrl_high - 2*dv}
+ {t_begin + 2*t_hold} {vctrl_high - 2*dv} {t_begin + 2*t_hold + t_ramp} {vctrl_high - 3*dv}
+ {t_begin + 3*t_hold} {vctrl_high - 3*dv} {t_begin + 3*t_hold + t_ramp} {vctrl_high - 4*dv}
+ {t_begin + 4*t_hold} {vctrl_high - 4*dv} {t_begin + 4*t_hold + t_ramp} {vctrl_high - 5*dv}
+ {t_begin + 5*t_hold} {vctrl_high - 5*dv} {t_begin + 5*t_hold + t_ramp} {vctrl_high - 6*dv}
+ {t_begin + 6*t_hold} {vctrl_high - 6*dv} {t_begin + 6*t_hold + t_ramp} {vctrl_high - 7*dv}
+ {t_begin + 7*t_hold} {vctrl_high - 7*dv} {t_begin + 7*t_hold + t_ramp} {vctrl_low})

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

.options method=gear maxord=2 reltol=1e-5 vntol=1e-9 abstol=1e-15
* ngspice sizes its first step from the print step. With the print step at t_max, a run at 0.1 ps
* failed that step in an npn13G2 from the warm state (timestep too small), so the print step is
* 1 ps. The maximum step stays t_max, and every accepted point is written.
.tran 1p {t_stop} 0 {t_max}

.control
* Zero qco on every npn13G2 model of the netlist that this run simulates, after every load
shell $ROOT/.venv/bin/python -m gismixsizer.npnmodels run.sp npn_qco.cmd
alias npn_qco source npn_qco.cmd
npn_qco
set filetype=binary
if $?warm_start
  run
  write vctrl.raw v(vctrl) v(rfp) v(rfn) v(xdut.holdp) v(xdut.holdn) v(loadp) v(loadn) v(xdut.gatep) v(xdut.gaten) v(xdut.vcm) i(vsup) v(xdut.xgp.bias) v(xdut.xgp.base) v(xdut.xgn.bias) v(xdut.xgn.base)
else
  set warm_start
  * The pre-run only seeds the fine transient, so it runs at looser tolerances
  option reltol=1e-3 vntol=1e-6 abstol=1e-12
  tran 1p 15n 0 1p
  wrnodev warm.ic
  echo VCTRL bench from its warm state > warm.sp
  echo .include warm.ic >> warm.sp
  echo .include run.sp >> warm.sp
  echo .param warm = 1 >> warm.sp
  source warm.sp
end
.endc
.end
