* quad: switch quad under ideal trapezoid gates
* The RF is a 100 ohm differential source at f_rf around v_cm. Both gates are ideal trapezoids
* of duty quad_duty (full width at half height times f_lo) and ramp quad_rise, half an LO period apart.

.param e_rf = 0.02
.param t_lo = {1/f_lo}
.param t_flat = {quad_duty*t_lo - quad_rise}
.param t_window = 1n
.param t_stop = 4n
.param t_step = 0.2p

xdut rfp rfn ifp ifn lop lon 0 vband_switch_quad

vrfp srcp 0 dc {v_cm} sin({v_cm} {e_rf/2} {f_rf} 0 0 0)
vrfn srcn 0 dc {v_cm} sin({v_cm} {e_rf/2} {f_rf} 0 0 180)
rsp srcp rfp {r_source/2}
rsn srcn rfn {r_source/2}

vlop lop 0 pulse({gate_low} {gate_high} 0 {quad_rise} {quad_rise} {t_flat} {t_lo})
vlon lon 0 pulse({gate_low} {gate_high} {t_lo/2} {quad_rise} {quad_rise} {t_flat} {t_lo})

choldp ifp 0 {c_hold}
choldn ifn 0 {c_hold}

.options method=gear maxord=2
.tran {t_step} {t_stop} 0 {t_step}

.control
run
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata quad.txt v(ifp) v(ifn) v(rfp) v(rfn)
echo "e_rf = 0.02"
.endc
.end
