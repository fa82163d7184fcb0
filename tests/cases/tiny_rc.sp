reader test deck, its raw files are written by ngspice into tests/cases
V1 a 0 pwl(0 0 1n 0 1.001n 1) ac 1
R1 a b 1k
C1 b 0 1p

.control
set num_threads=1
tran 200p 6n
linearize v(a) v(b)
write tiny_tran.raw v(a) v(b)
set filetype=ascii
write tiny_tran_ascii.raw v(a) v(b)
ac dec 5 1meg 10g
write tiny_ac_ascii.raw v(b)
set filetype=binary
write tiny_ac.raw v(b)
write tiny_two_plots.raw tran2.v(b) ac2.v(b)
.endc
.end
