* pulse: two pulse generators on the switch quad's gates
* An ideal 180-degree coupler, fed 3 dB above plo_dbm, drives the two generators from 50 ohm sources
* in antiphase, each of plo_dbm available. Each generator has its own supply source so that
* its current is measured apart, and both share the duty control vctrl. The quad, RF source and
* holding capacitors are those of the quad bench. The post script reads pulse.raw.
*
* Warm start. A pre-run of 15 ns at a 1 ps step starts from the operating point and ends on a whole
* period of the tones' grid. wrnodev then writes every node's voltage, the npn13G2 thermal nodes
* among them, as .ic lines, and the deck sources itself under them with warm = 1, which starts
* the supplies and VCTRL at their values. The fine transient runs from that state. signoff and
* the project's runners both write the deck as run.sp in the run's folder.

.param p_lo = {1e-3*pwr(10, plo_dbm/10)}
.param e_lo = {sqrt(8*50*p_lo)}
.param warm = 0
* The step that runs/step_convergence.md holds, and the fine record that runs/pulse_warmup.md asks
* for at fast, the longest of its three runs
.param t_max = 0.2p
.param t_stop = 8.1n

xgp lop_in vctrl lop vddp 0 vband_pulse_generator
xgn lon_in vctrl lon vddn 0 vband_pulse_generator

* The supplies and VCTRL ramp up from zero in the pre-run, because at the fast corner the
* transient could not take its first step from the operating point (timestep too small in an
* npn13G2).
vsupp vddp 0 pwl(0 {warm*vdd} 100p {vdd})
vsupn vddn 0 pwl(0 {warm*vdd} 100p {vdd})
vctrl vctrl 0 pwl(0 {warm*vctrl} 100p {vctrl})

vlop slop 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 0)
vlon slon 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 180)
rlop slop lop_in 50
rlon slon lon_in 50

xdut rfp rfn ifp ifn lop lon 0 vband_switch_quad

vrfp srcp 0 dc {v_cm} sin({v_cm} {e_rf/2} {f_rf} 0 0 0)
vrfn srcn 0 dc {v_cm} sin({v_cm} {e_rf/2} {f_rf} 0 0 180)
rsp srcp rfp {r_source/2}
rsn srcn rfn {r_source/2}

choldp ifp 0 {c_hold}
choldn ifn 0 {c_hold}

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
  write pulse.raw v(lop) v(lon) v(ifp) v(ifn) v(rfp) v(rfn) i(vsupp) i(vsupn) v(xgp.bias) v(xgp.base) v(xgn.bias) v(xgn.base)
else
  set warm_start
  * The pre-run only seeds the fine transient, so it runs at looser tolerances
  option reltol=1e-3 vntol=1e-6 abstol=1e-12
  tran 1p 15n 0 1p
  wrnodev warm.ic
  echo pulse bench from its warm state > warm.sp
  echo .include warm.ic >> warm.sp
  echo .include run.sp >> warm.sp
  echo .param warm = 1 >> warm.sp
  source warm.sp
end
.endc
.end
