* nested npn13G2 netlist
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include cells.spice
xtop inp inn outp outn vdd 0 pair
vdd vdd 0 1.5
vinp inp 0 0.85
vinn inn 0 0.86
.control
shell $ROOT/.venv/bin/python -m gismixsizer.npnmodels run.sp npn_qco.cmd
alias npn_qco source npn_qco.cmd
npn_qco
op
print v(outp) v(outn)
.endc
.end
