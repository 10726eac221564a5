* quad: switch quad under ideal trapezoid gates
* The RF is a 100 ohm differential source of EMF amplitude e_rf at f_rf around v_cm. Both gates are
* ideal trapezoids of duty quad_duty (full width at half height times f_lo) and ramp quad_rise, half
* an LO period apart. Holding capacitors are ideal. The post script reads quad.raw.

.param t_lo = {1/f_lo}
.param t_flat = {quad_duty*t_lo - quad_rise}
* The 0.2 ps step comes from the step study and the 1 ns warm-up before three 1 ns windows from the
* warm-up study, both in runs/.
.param t_max = 0.2p
.param t_stop = 4n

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
.tran {t_max} {t_stop} 0 {t_max}

.control
set filetype=binary
run
write quad.raw v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(lon)
.endc
.end
