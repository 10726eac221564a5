* band_synthetic: known waveforms on the conversion bench's vectors at one band point
* RF sits at f_rf and the LO at (f_rf - f_if) / 3. Inside xdut, GATEP and GATEN are the trapezoids of
* the conversion synthetic deck at that LO. HOLDP and HOLDN carry half of if_amplitude each, in
* antiphase at 1 GHz, around 0.2 and 0.21 V. LOADP carries 3 mV and LOADN 1 mV in antiphase, RFP 5 mV
* and RFN 3 mV in antiphase at f_rf around 0.3 and 0.31 V. The supply draws 4.2 mA.
.param f_rf = 46g
.param f_if = 1g
.param f_lo = {(f_rf - f_if)/3}
.param t_lo = {1/f_lo}
.param if_amplitude = 2m
.param lop_duty = 0.2
.param lon_duty = 0.16
.param lop_ramp = 8p
.param lon_ramp = 6p
.param lop_low = -0.05
.param lop_high = 1.25
.param lon_low = 0.02
.param lon_high = 1.2
.param supply_current = 4.2m

.subckt generator_stub params: bias_v=0 base_v=0
vbias bias 0 {bias_v}
vbase base 0 {base_v}
.ends

.subckt block_stub
xgp generator_stub bias_v=0.85 base_v=0.78
xgn generator_stub bias_v=0.86 base_v=0.75
vgatep gatep 0 pulse({lop_low} {lop_high} 0 {lop_ramp} {lop_ramp} {lop_duty*t_lo - lop_ramp} {t_lo})
vgaten gaten 0 pulse({lon_low} {lon_high} {t_lo/2} {lon_ramp} {lon_ramp} {lon_duty*t_lo - lon_ramp} {t_lo})
vholdp holdp 0 sin(0.2 {if_amplitude/2} {f_if} 0 0 0)
vholdn holdn 0 sin(0.21 {if_amplitude/2} {f_if} 0 0 180)
vvcm vcm 0 dc 0.22
.ends
xdut block_stub

* A load on an ideal supply, so that the source's current comes out negative
vsup vdd 0 1.5
bload vdd 0 i = {supply_current}

vloadp loadp 0 sin(0 3m {f_if} 0 0 0)
vloadn loadn 0 sin(0 1m {f_if} 0 0 180)
vrfp rfp 0 sin(0.3 5m {f_rf} 0 0 0)
vrfn rfn 0 sin(0.31 3m {f_rf} 0 0 180)

.tran 0.2p 9.2n 0 0.2p
.control
set filetype=binary
run
write band_1.raw v(rfp) v(rfn) v(xdut.holdp) v(xdut.holdn) v(loadp) v(loadn) v(xdut.gatep) v(xdut.gaten) v(xdut.vcm) i(vsup) v(xdut.xgp.bias) v(xdut.xgp.base) v(xdut.xgn.bias) v(xdut.xgn.base)
.endc
.end
