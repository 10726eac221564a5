* conversion: the block between the RF source, the LO coupler and two 50 ohm IF loads
* The RF is a 100 ohm differential source of EMF amplitude e_rf at f_rf, DC-blocked, so RFP and
* RFN take the block's own common mode. The LO of plo_dbm available from 50 ohm is split by an
* ideal 180-degree coupler into two 50 ohm sources of half the power each, in antiphase. Each IF
* output drives 50 ohm through an ideal DC block. The transient starts from the operating point,
* where every DC block already holds its bias. The post script reads conversion.raw.

.param p_lo = {1e-3*pwr(10, plo_dbm/10)}
.param e_lo = {sqrt(8*50*p_lo/2)}
.param t_max = 0.2p
.param t_stop = 22n

xdut rfp rfn lop lon vctrl ifp ifn vdd 0 vband_mixer
vsup vdd 0 dc {vdd}
vctrl vctrl 0 pwl(0 0 100p {vctrl})

vlop slop 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 0)
vlon slon 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

vrfp srcp 0 dc 0 sin(0 {e_rf/2} {f_rf} 0 0 0)
vrfn srcn 0 dc 0 sin(0 {e_rf/2} {f_rf} 0 0 180)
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
run
write conversion.raw v(rfp) v(rfn) v(xdut.holdp) v(xdut.holdn) v(loadp) v(loadn) v(xdut.gatep) v(xdut.gaten) v(xdut.vcm) i(vsup) v(xdut.xgp.bias) v(xdut.xgp.base) v(xdut.xgn.bias) v(xdut.xgn.base)
.endc
.end
