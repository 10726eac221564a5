* feedthrough: the block with the LO alone, between the LO coupler and two 50 ohm IF loads
* The LO of plo_dbm available from 50 ohm is split by an ideal 180-degree coupler into two 50 ohm
* sources of half the power each, in antiphase. The RF port sees its 100 ohm differential source at
* zero EMF through the DC blocks. Each IF output drives 50 ohm through an ideal DC block. The
* transient starts from the operating point and ramps VCTRL, as on the conversion bench. The post
* script reads feedthrough.raw, where the LO sources' EMF gives the available LO power.

.param p_lo = {1e-3*pwr(10, plo_dbm/10)}
.param e_lo = {sqrt(8*50*p_lo/2)}
.param t_max = 0.2p
.param t_stop = 17n

xdut rfp rfn lop lon vctrl ifp ifn vdd 0 vband_mixer
vsup vdd 0 dc {vdd}
vctrl vctrl 0 pwl(0 0 100p {vctrl})

vlop slop 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 0)
vlon slon 0 dc 0 sin(0 {e_lo} {f_lo} 0 0 180)
rlop slop lop 50
rlon slon lon 50

rsp sourcep 0 {r_source/2}
rsn sourcen 0 {r_source/2}
cblockp sourcep rfp 10p
cblockn sourcen rfn 10p

coutp ifp loadp 100p
coutn ifn loadn 100p
rloadp loadp 0 50
rloadn loadn 0 50

.options method=gear maxord=2
.tran {t_max} {t_stop} 0 {t_max}

.control
set filetype=binary
run
write feedthrough.raw v(slop) v(slon) v(loadp) v(loadn) v(xdut.holdp) v(xdut.holdn) v(rfp) v(rfn) v(xdut.gatep) v(xdut.gaten) v(xdut.vcm) i(vsup) v(xdut.xgp.bias) v(xdut.xgp.base) v(xdut.xgn.bias) v(xdut.xgn.base)
.endc
.end
