rc reader reference
* regenerate in tests/cases with ngspice -b ngspice_rc.sp
v1 in 0 pulse(0 1 1u 10n 10n 100u 200u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set numdgt=15
set height=100000
tran 50n 5u
let store = v(out) * 2
let store_row3 = v(in)
write ngspice_rc_binary.raw v(out) store store_row3
set filetype=ascii
write ngspice_rc_ascii.raw v(out) store store_row3
print v(out) store store_row3 > ngspice_rc_print.txt
.endc
.end
