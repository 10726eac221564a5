* quad_synthetic: known tones on the quad's nodes
* IF differential 2 mV at 1 GHz, RF differential 8 mV at 58 GHz, 0.5 mV of fLO and 30 mV of 2fLO
* equal on both IF nodes, so the differential fLO is exactly zero.
vifa ifa 0 sin(0 1m 1g 0 0 0)
vifb ifb 0 sin(0 1m 1g 0 0 180)
vlo lo 0 sin(0.2 0.5m 19g 0 0 30)
vkick kick 0 sin(0 30m 38g)
bifp ifp 0 v = v(ifa) + v(lo) + v(kick)
bifn ifn 0 v = v(ifb) + v(lo) + v(kick)
vrfp rfp 0 sin(0.2 4m 58g 0 0 0)
vrfn rfn 0 sin(0.2 4m 58g 0 0 180)
.tran 0.2p 4n 0 0.2p
.control
set filetype=binary
run
write quad.raw v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
