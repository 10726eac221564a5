* npn_held: one npn13G2 of 14 emitters held at Vbe 0.85 V and Vce 0.05 V
* The base current of a transient must equal the operating point's at every step, because no
* voltage moves. The control block prints both as 'held base NAME AMPERES'.
.lib cornerHBT.lib hbt_typ
xq c b 0 0 npn13G2 Nx=14
vb b 0 0.85
vc c 0 0.05
.options method=gear maxord=2 reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
shell $ROOT/.venv/bin/python -m gismixsizer.npnmodels run.sp npn_qco.cmd
alias npn_qco source npn_qco.cmd
npn_qco
op
let base = -i(vb)
echo held base op $&base
tran 0.2p 20p 0 0.2p
let base = -i(vb)[length(i(vb)) - 1]
echo held base 0.2ps $&base
tran 0.05p 20p 0 0.05p
let base = -i(vb)[length(i(vb)) - 1]
echo held base 0.05ps $&base
.endc
.end
