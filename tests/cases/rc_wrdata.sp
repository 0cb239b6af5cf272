wrdata samples for the reader tests
* Run with `ngspice -b rc_wrdata.sp` from this folder. The pulse on v(a) crosses 0.5 V rising at 12.5 ps
* and falling at 57.5 ps.
V1 a 0 PULSE(0 1 10p 5p 5p 40p 200p)
R1 a b 1k
C1 b 0 10f
.control
set numdgt=10
tran 2p 80p
wrdata rc_paired.txt v(a) v(b)
set wr_vecnames
wrdata rc_named.txt v(a) v(b)
unset wr_vecnames
set wr_singlescale
wrdata rc_single.txt v(a) v(b)
.endc
.end
