* supply: the block's VDD and VCTRL currents with the LO applied, and each part's share
* The block runs as on the conversion bench with its RF source at zero EMF. Beside it, a copy of the
* block built from the same cells draws each pulse generator's and the IF buffer's current from a
* supply source of its own, and each pulse generator's VCTRL current from a VCTRL source of its own,
* so that the post script can give each part's share. The copy's RF nodes reach its V_CM through
* ideal resistors. The post script reads supply.raw.
*
* Warm start. A pre-run of 15 ns at a 1 ps step starts from the operating point and ends on a whole
* period of the tones' grid. wrnodev then writes every node's voltage, the npn13G2 thermal nodes
* among them, as .ic lines, and the deck sources itself under them with warm = 1, which starts
* VCTRL at its value. The fine transient runs from that state. signoff and the project's
* runners both write the deck as run.sp in the run's folder.

.param p_lo = {1e-3*pwr(10, plo_dbm/10)}
.param e_lo = {sqrt(8*50*p_lo)}
.param warm = 0
* The conversion bench's step and fine record
.param t_max = 0.2p
.param t_stop = 8.1n

* The VCTRL sources ramp up from zero in the pre-run, because at the fast corner the transient could
* not take its first step from the operating point (timestep too small in an npn13G2).
vctrl vctrl 0 pwl(0 {warm*vctrl} 100p {vctrl})
vctrlp vctrlp 0 pwl(0 {warm*vctrl} 100p {vctrl})
vctrln vctrln 0 pwl(0 {warm*vctrl} 100p {vctrl})

* The block
xdut rfp rfn lop lon vctrl ifp ifn vdd 0 vband_mixer
vsup vdd 0 dc {vdd}
vlop slop 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 0)
vlon slon 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 180)
rlop slop lop 50
rlon slon lon 50
rsp rfp_source 0 {r_source/2}
rsn rfn_source 0 {r_source/2}
cblockp rfp_source rfp 10p
cblockn rfn_source rfn 10p
coutp ifp loadp 100p
coutn ifn loadn 100p
rloadp loadp 0 50
rloadn loadn 0 50

* The copy, part by part
xquad rfp2 rfn2 holdp2 holdn2 gatep2 gaten2 0 vband_switch_quad
xgp lop2 vctrlp gatep2 vddp 0 vband_pulse_generator
xgn lon2 vctrln gaten2 vddn 0 vband_pulse_generator
xbuf holdp2 holdn2 ifp2 ifn2 vcm2 vddb 0 vband_if_buffer
vsupp vddp 0 dc {vdd}
vsupn vddn 0 dc {vdd}
vsupb vddb 0 dc {vdd}
rbiasp rfp2 vcm2 20k
rbiasn rfn2 vcm2 20k
vlop2 slop2 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 0)
vlon2 slon2 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 180)
rlop2 slop2 lop2 50
rlon2 slon2 lon2 50
rsp2 rfp_source2 0 {r_source/2}
rsn2 rfn_source2 0 {r_source/2}
cblockp2 rfp_source2 rfp2 10p
cblockn2 rfn_source2 rfn2 10p
coutp2 ifp2 loadp2 100p
coutn2 ifn2 loadn2 100p
rloadp2 loadp2 0 50
rloadn2 loadn2 0 50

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
  write supply.raw i(vsup) i(vsupp) i(vsupn) i(vsupb) i(vctrl) i(vctrlp) i(vctrln) v(xdut.gatep) v(xdut.gaten)
else
  set warm_start
  * The pre-run only seeds the fine transient, so it runs at looser tolerances
  option reltol=1e-3 vntol=1e-6 abstol=1e-12
  tran 1p 15n 0 1p
  wrnodev warm.ic
  echo supply bench from its warm state > warm.sp
  echo .include warm.ic >> warm.sp
  echo .include run.sp >> warm.sp
  echo .param warm = 1 >> warm.sp
  source warm.sp
end
.endc
.end
