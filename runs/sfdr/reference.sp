Hutquad SFDR reference at reltol 1e-4 with a 1 ns largest step

.param ctrl_running=1
.include ../../cells/hutquad.spice

* timing in clock cycles, as the SFDR deck
.param fclk=10e6
.param tper={1/fclk}
.param trst={2*tper}
.param ttone={trst+0.24*tper}
.param tstop={131*tper}
.param vtone=0.6

* differential tone, 64 cycles a period
vinp inp_src 0 sin({vdd/2} {vtone/4} {fclk/64} {ttone})
vinn inn_src 0 sin({vdd/2} {-vtone/4} {fclk/64} {ttone})
rinp inp_src inp 1k
rinn inn_src inn 1k

.include ../../benches/filter_bench.inc

.save v(smp) v(heldp) v(heldn) v(inp) v(inn)
.include probes.inc
.tran 1n {tstop} 0 1n

.control
set num_threads=1
* Keep the configuration's reltol of 1e-4, and the SFDR deck's trtol of 7.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(smp) v(heldp) v(heldn) v(inp) v(inn)
wrdata probes.txt v(smp) v(xdut.xcore.p1) v(xdut.xcore.p1e) v(xdut.xcore.p2) v(xdut.xcore.p2e) v(xdut.xcore.vo1p) v(xdut.xcore.vo1n) v(outp) v(outn) v(xdut.xcore.xint1.vgp) v(xdut.xcore.xint1.vgn) v(xdut.xcore.xint2.vgp) v(xdut.xcore.xint2.vgn) v(xdut.xcore.xint1.s1p) v(xdut.xcore.xint1.s1n) v(xdut.xcore.xint1.t1p) v(xdut.xcore.xint1.t1n) v(xdut.xcore.xint1.s4p) v(xdut.xcore.xint1.s4n) v(xdut.xcore.xint1.t4p) v(xdut.xcore.xint1.t4n) v(xdut.xcore.xint2.s2p) v(xdut.xcore.xint2.s2n) v(xdut.xcore.xint2.t2p) v(xdut.xcore.xint2.t2n) v(xdut.xcore.xint2.s3p) v(xdut.xcore.xint2.s3n) v(xdut.xcore.xint2.t3p) v(xdut.xcore.xint2.t3n)
quit
.endc
