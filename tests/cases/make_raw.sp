* raw file case for the reader tests
* ==============================================================================
* make_raw.sp  Writes tests/cases/rc.raw, a short RC transient
* ==============================================================================
* Run from tests/cases: ngspice -b -r rc.raw make_raw.sp
v1 in 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 0.1n 20n
.end
