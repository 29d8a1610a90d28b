* phases, integrator outputs, virtual grounds and branch plates
.save v(xdut.xcore.p1) v(xdut.xcore.p1e) v(xdut.xcore.p2) v(xdut.xcore.p2e)
.save v(xdut.xcore.vo1p) v(xdut.xcore.vo1n) v(outp) v(outn)
.save v(xdut.xcore.xint1.vgp) v(xdut.xcore.xint1.vgn) v(xdut.xcore.xint2.vgp) v(xdut.xcore.xint2.vgn)
.save v(xdut.xcore.xint1.s1p) v(xdut.xcore.xint1.s1n) v(xdut.xcore.xint1.t1p) v(xdut.xcore.xint1.t1n)
.save v(xdut.xcore.xint1.s4p) v(xdut.xcore.xint1.s4n) v(xdut.xcore.xint1.t4p) v(xdut.xcore.xint1.t4n)
.save v(xdut.xcore.xint2.s2p) v(xdut.xcore.xint2.s2n) v(xdut.xcore.xint2.t2p) v(xdut.xcore.xint2.t2n)
.save v(xdut.xcore.xint2.s3p) v(xdut.xcore.xint2.s3n) v(xdut.xcore.xint2.t3p) v(xdut.xcore.xint2.t3n)
