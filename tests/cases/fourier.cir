* Known harmonics for the fourier comparison
* v(out) = 0.1 + sin(wt + 30 deg) + 0.5 sin(2wt + 60 deg) + 0.25 sin(3wt - 45 deg) at 1 GHz

vfund a 0 sin(0.1 1 1g 0 0 30)
vsecond b a sin(0 0.5 2g 0 0 60)
vthird out b sin(0 0.25 3g 0 0 -45)
rload out 0 1k

.tran 1p 4n 0 1p

.control
set num_threads=1
run
fourier 1g v(out)
set filetype=binary
write fourier.raw v(out)
set filetype=ascii
write fourier_ascii.raw v(out)
.endc

.end
