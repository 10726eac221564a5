* ifbuffer: IF buffer between its hold nodes and two 50 ohm loads
* An ideal differential tone of peak e_if at f_if drives INP and INN through ideal DC blocks, so
* the hold nodes keep the common mode that the buffer sets. Each output drives 50 ohm to ground
* through an ideal DC block. The transient starts from the operating point, where every DC block
* already holds its bias. The post script reads ifbuffer.raw.

.param e_if = 10m
* 500 points an IF period, and three 1 ns windows after 1 ns
.param t_max = 2p
.param t_stop = 4n

xdut inp inn outp outn vcm vdd 0 vband_if_buffer
vsup vdd 0 dc {vdd}

vinp srcp 0 dc 0 sin(0 {e_if/2} {f_if} 0 0 0)
vinn srcn 0 dc 0 sin(0 {e_if/2} {f_if} 0 0 180)
cblockp srcp inp 100p
cblockn srcn inn 100p

coutp outp loadp 100p
coutn outn loadn 100p
rloadp loadp 0 50
rloadn loadn 0 50

.options method=gear maxord=2 reltol=1e-5 vntol=1e-9 abstol=1e-15
.tran {t_max} {t_stop} 0 {t_max}

.control
* Zero qco on every npn13G2 model of the netlist that this run simulates, after every load
shell $ROOT/.venv/bin/python -m gismixsizer.npnmodels run.sp npn_qco.cmd
alias npn_qco source npn_qco.cmd
npn_qco
set filetype=binary
run
write ifbuffer.raw v(inp) v(inn) v(loadp) v(loadn) v(outp) v(outn) v(vcm) i(vsup) i(vinp) i(vinn)
.endc
.end
