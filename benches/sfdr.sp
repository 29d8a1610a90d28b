Hutquad SFDR for a 0.6 Vppd tone at fclk/64

.include ../cells/hq_core.spice

* timing in clock cycles
.param fclk=10e6
.param tper={1/fclk}
.param trst={6.24*tper}
.param tstop={135*tper}
.param vtone=0.6

* differential tone from reset release, 64 cycles a period
vinp inp_src 0 sin({vdd/2} {vtone/4} {fclk/64} {trst})
vinn inn_src 0 sin({vdd/2} {-vtone/4} {fclk/64} {trst})
rinp inp_src inp 1k
rinn inn_src inn 1k

.include filter_bench.inc

.save v(smp) v(heldp) v(heldn) v(inp) v(inn)
.tran 1n {tstop} 0 5n

.control
* Loosen the relative tolerance for this deck alone, because the time points set its run time. At tt the
* spurs, near -94 dBc, then sit 2.3 dB higher than at reltol 1e-4, with 49,037 points instead of 136,950.
option reltol=1e-3
run
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(smp) v(heldp) v(heldn) v(inp) v(inn)
quit
.endc
