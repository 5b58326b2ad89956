rc low-pass driven by a pwl ramp
* run in tests/cases: ngspice -b raw_rc.cir
vin in 0 pwl(0 0 1n 0 1.1n 1.2) ac 1
r1 in out 1k
c1 out 0 1p
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 100p 2n
ac dec 2 1meg 10g
noise v(out) vin dec 2 1meg 10g

* single plot
setplot tran1
write raw_tran_binary.dat v(in) v(out)
set filetype=ascii
write raw_tran_ascii.dat v(in) v(out)

* several plots, real and complex
set filetype=binary
unset appendwrite
setplot tran1
write raw_multi_binary.dat v(in) v(out)
set appendwrite
setplot ac1
write raw_multi_binary.dat v(out)
setplot noise1
write raw_multi_binary.dat onoise_spectrum
setplot noise2
write raw_multi_binary.dat onoise_total

set filetype=ascii
unset appendwrite
setplot tran1
write raw_multi_ascii.dat v(in) v(out)
set appendwrite
setplot ac1
write raw_multi_ascii.dat v(out)
setplot noise1
write raw_multi_ascii.dat onoise_spectrum
setplot noise2
write raw_multi_ascii.dat onoise_total
.endc
.end
