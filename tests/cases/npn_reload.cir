* npn_reload: the benches' warm start on one npn13G2, which loads the circuit a second time
* A pre-run writes the node voltages and the deck sources itself under them, which loads the
* circuit again and runs this control block from its start. The qco change must follow that load.
.lib cornerHBT.lib hbt_typ
xq c b 0 0 npn13G2 Nx=14
vb b 0 0.85
rc vcc c 100
vcc vcc 0 1.2
.options method=gear maxord=2 reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
shell $ROOT/.venv/bin/python -m gismixsizer.npnmodels run.sp npn_qco.cmd
alias npn_qco source npn_qco.cmd
npn_qco
if $?warm_start
  tran 0.2p 10p 0 0.2p
  let base = -i(vb)[length(i(vb)) - 1]
  echo held base warm $&base
else
  set warm_start
  tran 1p 10p 0 1p
  wrnodev warm.ic
  echo npn_reload from its warm state > warm.sp
  echo .include warm.ic >> warm.sp
  echo .include run.sp >> warm.sp
  source warm.sp
end
.endc
.end
