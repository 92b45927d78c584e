RC pulse for the raw file reader tests, which run it to write rc_binary.dat and rc_ascii.dat
.options method=trap

* 1 V pulse into a 1 ns RC
vin in 0 pulse(0 1 1n 0.1n 0.1n 3n 10n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 0.1n 8n 0 0.1n
set filetype=binary
write rc_binary.dat v(in) v(out) i(vin)
set filetype=ascii
write rc_ascii.dat v(in) v(out) i(vin)
.endc
.end
