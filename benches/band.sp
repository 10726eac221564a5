* band: the mixer-only gain over the band, with the LO retuned at each point to hold the IF
* Each point runs the conversion bench's circuit with RF at f_rf_point and the LO at
* (f_rf_point - f_if) / harmonic. The control loop takes the points from the bench parameters,
* restarts the transient from the operating point at each, and writes band_N.raw for point N. It
* names eight points, as the band does, and the post script fails unless it finds a raw file for
* every point of the band.

.param p_lo = {1e-3*pwr(10, plo_dbm/10)}
.param e_lo = {sqrt(8*50*p_lo/2)}
.param t_max = 0.2p
.param t_stop = 22n
.param f_rf_point = {f_rf}
.param f_lo_point = {(f_rf_point - f_if)/harmonic}

xdut rfp rfn lop lon vctrl ifp ifn vdd 0 vband_mixer
vsup vdd 0 dc {vdd}
vctrl vctrl 0 pwl(0 0 100p {vctrl})

vlop slop 0 dc 0 sin(0 {e_lo} {f_lo_point} 0 0 0)
vlon slon 0 dc 0 sin(0 {e_lo} {f_lo_point} 0 0 180)
rlop slop lop 50
rlon slon lon 50

vrfp srcp 0 dc 0 sin(0 {e_rf/2} {f_rf_point} 0 0 0)
vrfn srcn 0 dc 0 sin(0 {e_rf/2} {f_rf_point} 0 0 180)
rsp srcp blockp {r_source/2}
rsn srcn blockn {r_source/2}
cblockp blockp rfp 10p
cblockn blockn rfn 10p

coutp ifp loadp 100p
coutn ifn loadn 100p
rloadp loadp 0 50
rloadn loadn 0 50

.options method=gear maxord=2
.tran {t_max} {t_stop} 0 {t_max}

.control
set filetype=binary
foreach point 1 2 3 4 5 6 7 8
  let frequency = band_rf_$point
  alterparam f_rf_point = $&frequency
  reset
  run
  write band_{$point}.raw v(rfp) v(rfn) v(xdut.holdp) v(xdut.holdn) v(loadp) v(loadn) v(xdut.gatep) v(xdut.gaten) v(xdut.vcm) i(vsup) v(xdut.xgp.bias) v(xdut.xgp.base) v(xdut.xgn.bias) v(xdut.xgn.base)
  destroy all
end
.endc
.end
