* band: the mixer-only gain over the band, with the LO retuned at each point to hold the IF
* Each point runs the conversion bench's circuit with RF at f_rf_point and the LO at
* (f_rf_point - f_if) / harmonic, and writes band_N.raw for point N. The control loop takes the
* points from the bench parameters. It names eight points, as the band does, and the post script
* fails unless it finds a raw file for every point of the band.
*
* Warm start. At each point a pre-run of 15 ns at a 1 ps step ends on a whole period of the point's
* grid, which is 3 ns at 65 GHz. wrnodev then writes every node's voltage, the npn13G2 thermal
* nodes among them, as .ic lines, and the deck sources itself under them with warm = 1, which
* starts VCTRL at its value, and with the point's f_rf_point. The fine transient runs from that
* state. The first pre-run starts from the operating point and each later one from the circuit
* of the point before, whose .ic lines hold that point's warm state. signoff and the project's
* runners both write the deck as run.sp in the run's folder.

.param p_lo = {1e-3*pwr(10, plo_dbm/10)}
.param e_lo = {sqrt(8*50*p_lo)}
.param warm = 0
* The step that runs/step_convergence.md holds, and the fine record of 3 ns windows that
* runs/band_warmup.md asks for at fast, the longer of its two corners
.param t_max = 0.2p
.param t_stop = 14.1n
.param f_rf_point = {f_rf}
.param f_lo_point = {(f_rf_point - f_if)/harmonic}

xdut rfp rfn lop lon vctrl ifp ifn vdd 0 vband_mixer
vsup vdd 0 dc {vdd}
vctrl vctrl 0 pwl(0 {warm*vctrl} 100p {vctrl})

vlop slop 0 dc 0 sin(0 {e_lo} {f_lo_point} 0 0 0)
vlon slon 0 dc 0 sin(0 {e_lo} {f_lo_point} 0 0 180)
rlop slop lop 50
rlon slon lon 50

vrfp srcp 0 dc 0 sin(0 {e_rf/2} {f_rf_point} 0 0 0)
vrfn srcn 0 dc 0 sin(0 {e_rf/2} {f_rf_point} 0 0 180)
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
  write band_{$band_point}.raw v(rfp) v(rfn) v(xdut.holdp) v(xdut.holdn) v(loadp) v(loadn) v(xdut.gatep) v(xdut.gaten) v(xdut.vcm) i(vsup) v(xdut.xgp.bias) v(xdut.xgp.base) v(xdut.xgn.bias) v(xdut.xgn.base)
  destroy all
else
  set warm_start
  foreach point 1 2 3 4 5 6 7 8
    let frequency = band_rf_$point
    alterparam f_rf_point = $&frequency
    reset
    npn_qco
    * The pre-run only seeds the fine transient, so it runs at looser tolerances
    option reltol=1e-3 vntol=1e-6 abstol=1e-12
    tran 1p 15n 0 1p
    wrnodev warm.ic
    set band_point = $point
    echo band point $point from its warm state > warm.sp
    echo .include warm.ic >> warm.sp
    echo .include run.sp >> warm.sp
    echo .param warm = 1 >> warm.sp
    echo .param f_rf_point = $&frequency >> warm.sp
    source warm.sp
    destroy all
  end
end
.endc
.end
