* feedthrough: the block with the LO alone, between the LO coupler and two 50 ohm IF loads
* An ideal 180-degree coupler, fed 3 dB above plo_dbm, drives the two LO inputs from 50 ohm sources
* in antiphase, each of plo_dbm available. The RF port sees its 100 ohm differential source at zero
* EMF through the DC blocks. Each IF output drives 50 ohm through an ideal DC block. The post script
* reads feedthrough.raw, where the LO sources' EMF gives the LO power available at one generator.
*
* Warm start. A pre-run of 15 ns at a 1 ps step starts from the operating point and ends on a whole
* period of the tones' grid. wrnodev then writes every node's voltage, the npn13G2 thermal nodes
* among them, as .ic lines, and the deck sources itself under them with warm = 1, which starts
* VCTRL at its value. The fine transient runs from that state. signoff and the project's
* runners both write the deck as run.sp in the run's folder.

.param p_lo = {1e-3*pwr(10, plo_dbm/10)}
.param e_lo = {sqrt(8*50*p_lo)}
.param warm = 0
* The step that runs/step_convergence.md holds, and the conversion bench's fine record, which is
* longer than the one that runs/feedthrough_warmup.md asks for at tt
.param t_max = 0.2p
.param t_stop = 8.1n

xdut rfp rfn lop lon vctrl ifp ifn vdd 0 vband_mixer
vsup vdd 0 dc {vdd}
vctrl vctrl 0 pwl(0 {warm*vctrl} 100p {vctrl})

vlop slop 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 0)
vlon slon 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

rsp sourcep 0 {r_source/2}
rsn sourcen 0 {r_source/2}
cblockp sourcep rfp 10p
cblockn sourcen rfn 10p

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
  write feedthrough.raw v(slop) v(slon) v(loadp) v(loadn) v(xdut.holdp) v(xdut.holdn) v(rfp) v(rfn) v(xdut.gatep) v(xdut.gaten) v(xdut.vcm) i(vsup) v(xdut.xgp.bias) v(xdut.xgp.base) v(xdut.xgn.bias) v(xdut.xgn.base)
else
  set warm_start
  * The pre-run only seeds the fine transient, so it runs at looser tolerances
  option reltol=1e-3 vntol=1e-6 abstol=1e-12
  tran 1p 15n 0 1p
  wrnodev warm.ic
  echo feed-through bench from its warm state > warm.sp
  echo .include warm.ic >> warm.sp
  echo .include run.sp >> warm.sp
  echo .param warm = 1 >> warm.sp
  source warm.sp
end
.endc
.end
