* ifbuffer_synthetic: known tones and loads on the IF buffer bench's vectors
* 10 mV of differential drive at 1 GHz around 0.2 V, each hold node loaded by 100 fF and 20 kohm to
* ground, half of the differential drive on the loads, OUTP at 0.55 V and OUTN at 0.56 V, V_CM at
* 0.2 V and 2.9 mA drawn from the supply.
.param half = 0.5
vinp inp 0 dc 0.2 sin(0.2 5m 1g 0 0 0)
vinn inn 0 dc 0.2 sin(0.2 5m 1g 0 0 180)
cinp inp 0 100f
cinn inn 0 100f
rinp inp 0 20k
rinn inn 0 20k
bloadp loadp 0 v = {half} * (v(inp) - 0.2)
bloadn loadn 0 v = {half} * (v(inn) - 0.2)
boutp outp 0 v = 0.55 + v(loadp)
boutn outn 0 v = 0.56 + v(loadn)
vcm vcm 0 dc 0.2
vsup supply 0 dc 1.5
isup supply 0 dc 2.9m
.tran 2p 4n 0 2p
.control
set filetype=binary
run
write ifbuffer.raw v(inp) v(inn) v(loadp) v(loadn) v(outp) v(outn) v(vcm) i(vsup) i(vinp) i(vinn)
.endc
.end
