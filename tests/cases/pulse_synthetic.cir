* pulse_synthetic: known waveforms on the pulse bench's nodes
* LOP is a trapezoid of duty 0.2 and 8 ps ramps from -0.05 to 1.25 V, LON one of duty 0.16 and 6 ps
* ramps from 0.02 to 1.2 V half an LO period later. The supplies draw 2.5 and 3.0 mA, the bias
* nodes sit at known levels, the IF is 2 mV differential at 1 GHz and the RF 8 mV at 58 GHz.
.param t_lo = {1/19g}
.param lop_duty = 0.2
.param lon_duty = 0.16
.param lop_ramp = 8p
.param lon_ramp = 6p
.param lop_low = -0.05
.param lop_high = 1.25
.param lon_low = 0.02
.param lon_high = 1.2
.param lop_current = 2.5m
.param lon_current = 3.0m
.param current_slope = 0

.subckt pulse_stub params: bias_v=0 base_v=0
vbias bias 0 {bias_v}
vbase base 0 {base_v}
.ends
xgp pulse_stub bias_v=0.85 base_v=0.78
xgn pulse_stub bias_v=0.86 base_v=0.75

vlop lop 0 pulse({lop_low} {lop_high} 0 {lop_ramp} {lop_ramp} {lop_duty*t_lo - lop_ramp} {t_lo})
vlon lon 0 pulse({lon_low} {lon_high} {t_lo/2} {lon_ramp} {lon_ramp} {lon_duty*t_lo - lon_ramp} {t_lo})

* Loads on ideal supplies, so that each source's current comes out negative
vsupp vddp 0 1.5
vsupn vddn 0 1.5
bloadp vddp 0 i = {lop_current}*(1 + {current_slope}*time/1n)
bloadn vddn 0 i = {lon_current}

vifa ifa 0 sin(0 1m 1g 0 0 0)
vifb ifb 0 sin(0 1m 1g 0 0 180)
bifp ifp 0 v = 0.2 + v(ifa)
bifn ifn 0 v = 0.2 + v(ifb)
vrfp rfp 0 sin(0.2 4m 58g 0 0 0)
vrfn rfn 0 sin(0.2 4m 58g 0 0 180)

.tran 0.2p 4n 0 0.2p
.control
set filetype=binary
run
write pulse.raw v(lop) v(lon) v(ifp) v(ifn) v(rfp) v(rfn) i(vsupp) i(vsupn) v(xgp.bias) v(xgp.base) v(xgn.bias) v(xgn.base)
.endc
.end
