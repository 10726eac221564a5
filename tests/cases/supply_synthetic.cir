* supply_synthetic: known currents and gate pulses on the supply bench's vectors
* Ideal loads draw 4.6 mA through VSUP and 1.1, 1.3 and 2.0 mA through VSUPP, VSUPN and VSUPB, so the
* parts sum to 4.4 mA and fall 0.2 mA short of the block. They draw 0.31 mA through VCTRL and 0.14 and
* 0.16 mA through VCTRLP and VCTRLN, so the generators' VCTRL currents sum to 0.30 mA and fall
* 0.01 mA short of the block's. Inside xdut, GATEP swings from -0.05 to 1.25 V (1.3 V) and GATEN from
* 0.02 to 1.2 V (1.18 V) at 19 GHz.
.param t_lo = {1/19g}
.param block_current = 4.6m
.param current_slope = 0
.param vctrl_slope = 0

.subckt gate_stub
vgatep gatep 0 pulse(-0.05 1.25 0 8p 8p {0.2*t_lo - 8p} {t_lo})
vgaten gaten 0 pulse(0.02 1.2 {t_lo/2} 6p 6p {0.16*t_lo - 6p} {t_lo})
.ends
xdut gate_stub

* Loads on ideal supplies, so that each source's current comes out negative
vsup vdd 0 1.5
vsupp vddp 0 1.5
vsupn vddn 0 1.5
vsupb vddb 0 1.5
bload vdd 0 i = {block_current}*(1 + {current_slope}*time/1n)
iloadp vddp 0 dc 1.1m
iloadn vddn 0 dc 1.3m
iloadb vddb 0 dc 2.0m
vctrl vctrl 0 1.2
vctrlp vctrlp 0 1.2
vctrln vctrln 0 1.2
bloadc vctrl 0 i = 0.31m*(1 + {vctrl_slope}*time/1n)
iloadcp vctrlp 0 dc 0.14m
iloadcn vctrln 0 dc 0.16m

.tran 0.2p 4n 0 0.2p
.control
set filetype=binary
run
write supply.raw i(vsup) i(vsupp) i(vsupn) i(vsupb) i(vctrl) i(vctrlp) i(vctrln) v(xdut.gatep) v(xdut.gaten)
.endc
.end
