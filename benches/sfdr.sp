Hutquad SFDR for a 0.6 Vppd tone at fclk/64

.param ctrl_running=1
.include ../cells/hutquad.spice

* timing in clock cycles
* The controller releases RST on the second rising CLK edge (trst), and the tone starts right after it. The
* measurement takes the last 64 samples, which begin 65 cycles after the release.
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

.include filter_bench.inc

* controller's READY, in clock cycles
.meas tran ready_rise when v(ready)={vdd/2} rise=1
.meas tran ready_rise_cycles param='ready_rise/tper'

.save v(smp) v(heldp) v(heldn) v(inp) v(inn) v(ready)
.tran 1n {tstop} 0 5n

.control
* Loosen the relative tolerance for this deck alone, because the time points set its run time. At ss_hot, where
* the largest spur is the circuit's third harmonic, this reads 77.8 dB of SFDR with 32,218 points against 77.4 dB
* at reltol 1e-4 with a 1 ns largest step (81,912 points). At ss_cold it reads about 8 dB low against the same
* reference (71.7 against 80.3 dB before the P1E driver was widened), so a miss there needs the reference first.
option reltol=1e-3
* Keep ngspice's default trtol of 7. The controller's XSPICE devices would otherwise cut it to 1 for the whole
* circuit, and a trtol of 10 stopped on a time step too small at ss_cold.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(smp) v(heldp) v(heldn) v(inp) v(inn)
quit
.endc
