* vctrl_synthetic: known waveforms on the VCTRL bench's vectors
* VCTRL steps down from 1.5 to 1.1 and 0.7 V at 4 and 7 ns, each step with a 1 ps ramp, and the
* record ends at 10 ns. The differential IF on the hold nodes is 2, 3 and 1 mV on the three steps,
* split 3 to 1 between HOLDP and HOLDN in antiphase around 0.2 and 0.21 V. Every other vector is that
* of conversion_synthetic: the same gate trapezoids, loads, RF, V_CM, bias levels and 4.2 mA of supply.
.param t_lo = {1/19g}
.param vctrl_steps = 3
.param t_first = 4n
.param t_hold = 3n
.param t_ramp = 1p
.param vctrl_low = 0.7
.param vctrl_high = 1.5
.param if_1 = 2m
.param if_2 = 3m
.param if_3 = 1m

vctrl vctrl 0 pwl(0 {vctrl_high} {t_first} {vctrl_high} {t_first + t_ramp} {(vctrl_low + vctrl_high)/2}
+ {t_first + t_hold} {(vctrl_low + vctrl_high)/2} {t_first + t_hold + t_ramp} {vctrl_low})
vamplitude amplitude 0 pwl(0 {if_1} {t_first} {if_1} {t_first + t_ramp} {if_2}
+ {t_first + t_hold} {if_2} {t_first + t_hold + t_ramp} {if_3})

.subckt generator_stub params: bias_v=0 base_v=0
vbias bias 0 {bias_v}
vbase base 0 {base_v}
.ends

.subckt block_stub amplitude
xgp generator_stub bias_v=0.85 base_v=0.78
xgn generator_stub bias_v=0.86 base_v=0.75
vgatep gatep 0 pulse(-0.05 1.25 0 8p 8p {0.2*t_lo - 8p} {t_lo})
vgaten gaten 0 pulse(0.02 1.2 {t_lo/2} 6p 6p {0.16*t_lo - 6p} {t_lo})
vtone tone 0 sin(0 1 1g 0 0 0)
bholdp holdp 0 v = 0.2 + 0.75*v(amplitude)*v(tone)
bholdn holdn 0 v = 0.21 - 0.25*v(amplitude)*v(tone)
vvcm vcm 0 dc 0.22
.ends
xdut amplitude block_stub

* A load on an ideal supply, so that the source's current comes out negative
vsup vdd 0 1.5
bload vdd 0 i = 4.2m

vloadp loadp 0 sin(0 3m 1g 0 0 0)
vloadn loadn 0 sin(0 1m 1g 0 0 180)
vrfp rfp 0 sin(0.3 5m 58g 0 0 0)
vrfn rfn 0 sin(0.31 3m 58g 0 0 180)

.tran 0.2p 10n 0 0.2p
.control
set filetype=binary
run
write vctrl.raw v(vctrl) v(rfp) v(rfn) v(xdut.holdp) v(xdut.holdn) v(loadp) v(loadn) v(xdut.gatep) v(xdut.gaten) v(xdut.vcm) i(vsup) v(xdut.xgp.bias) v(xdut.xgp.base) v(xdut.xgn.bias) v(xdut.xgn.base)
.endc
.end
