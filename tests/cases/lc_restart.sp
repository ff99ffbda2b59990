* coil restart case for the raw reader
.subckt coil a b
l1 a m 1n
r1 m m2 1
l2 m2 b 1n
.ends
xc p n coil
c1 p 0 1p
c2 n 0 1p
rb p 0 1k
rb2 n 0 1k
.ic v(p)=1 v(n)=-1
.save all
.control
set num_threads=1
alter @l.xc.l1[ic] = 2e-3
alter @l.xc.l2[ic] = 2e-3
tran 1p 100p 0 1p uic
write lc_restart.raw
.endc
.end
