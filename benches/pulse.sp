* pulse: two pulse generators on the switch quad's gates
* The LO of plo_dbm available from 50 ohm is split by an ideal 180-degree coupler into two 50 ohm
* sources of half the power each, in antiphase. Each generator has its own supply source so that
* its current is measured apart, and both share the duty control vctrl. The quad, RF source and
* holding capacitors are those of the quad bench. The post script reads pulse.raw.

.param p_lo = {1e-3*pwr(10, plo_dbm/10)}
.param e_lo = {sqrt(8*50*p_lo/2)}
* The 0.2 ps step is the quad bench's. From the supply ramp the bench settles later on the
* extracted quad at slow than at tt, and runs/pulse_warmup.md asks for at least 21 ns.
.param t_max = 0.2p
.param t_stop = 22n

xgp lop_in vctrl lop vddp 0 vband_pulse_generator
xgn lon_in vctrl lon vddn 0 vband_pulse_generator

* The supplies and VCTRL ramp up from zero, because at the fast corner the transient could not
* take its first step from the operating point (timestep too small in an npn13G2).
vsupp vddp 0 pwl(0 0 100p {vdd})
vsupn vddn 0 pwl(0 0 100p {vdd})
vctrl vctrl 0 pwl(0 0 100p {vctrl})

vlop slop 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 0)
vlon slon 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 180)
rlop slop lop_in 50
rlon slon lon_in 50

xdut rfp rfn ifp ifn lop lon 0 vband_switch_quad

vrfp srcp 0 dc {v_cm} sin({v_cm} {e_rf/2} {f_rf} 0 0 0)
vrfn srcn 0 dc {v_cm} sin({v_cm} {e_rf/2} {f_rf} 0 0 180)
rsp srcp rfp {r_source/2}
rsn srcn rfn {r_source/2}

choldp ifp 0 {c_hold}
choldn ifn 0 {c_hold}

.options method=gear maxord=2
.tran {t_max} {t_stop} 0 {t_max}

.control
set filetype=binary
run
write pulse.raw v(lop) v(lon) v(ifp) v(ifn) v(rfp) v(rfn) i(vsupp) i(vsupn) v(xgp.bias) v(xgp.base) v(xgn.bias) v(xgn.base)
.endc
.end
