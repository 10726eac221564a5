* feedthrough_synthetic: known waveforms on the feed-through bench's vectors
* SLOP and SLON carry the LO sources' EMF of 0.6325 V in antiphase at 19 GHz, 1 mW available from
* each, which is the power at one generator's input.
* LOADP carries 3 mV of fLO at 0 degrees and LOADN 1 mV at 60 degrees, and either can grow by a set
* amount each nanosecond. HOLDP carries 0.5 mV of fLO around 0.2 V, HOLDN sits at 0.21 V. The gates,
* bias nodes, VCM, RF nodes and supply are as on the conversion synthetic deck.
.param t_lo = {1/19g}
.param e_lo = {sqrt(8*50*1m)}
.param loadp_amplitude = 3m
.param loadp_phase = 0
.param loadp_growth = 0
.param loadn_amplitude = 1m
.param loadn_phase = 60
.param loadn_growth = 0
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
vholdp holdp 0 sin(0.2 0.5m 19g 0 0 0)
vholdn holdn 0 dc 0.21
vvcm vcm 0 dc 0.22
.ends
xdut block_stub

* A load on an ideal supply, so that the source's current comes out negative
vsup vdd 0 1.5
bload vdd 0 i = {supply_current}

vlop slop 0 sin(0 {e_lo} 19g 0 0 0)
vlon slon 0 sin(0 {e_lo} 19g 0 0 180)
bloadp loadp 0 v = ({loadp_amplitude} + {loadp_growth}*time/1n)*sin(2*pi*19g*time + {loadp_phase}*pi/180)
bloadn loadn 0 v = ({loadn_amplitude} + {loadn_growth}*time/1n)*sin(2*pi*19g*time + {loadn_phase}*pi/180)
vrfp rfp 0 dc 0.3
vrfn rfn 0 dc 0.31

.tran 0.2p 4n 0 0.2p
.control
set filetype=binary
run
write feedthrough.raw v(slop) v(slon) v(loadp) v(loadn) v(xdut.holdp) v(xdut.holdn) v(rfp) v(rfn) v(xdut.gatep) v(xdut.gaten) v(xdut.vcm) i(vsup) v(xdut.xgp.bias) v(xdut.xgp.base) v(xdut.xgn.bias) v(xdut.xgn.base)
.endc
.end
