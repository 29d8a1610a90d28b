Hutquad output noise, estimated from .noise in each phase held static

.include cells/hq_ota.spice
.include cells/hq_cmfb.spice
.include cells/hq_otacm.spice
.include cells/hq_sc1.spice
.include cells/hq_sc2.spice
.include cells/hq_tg.spice
.include cells/hq_nsw.spice
.include cells/hq_bias.spice

* Both integrators, phi1 first, whose operating point is the starting guess for phi2 (at ss -40 C the phi2 one
* fails from scratch); the control block switches to phi2
* ngspice has no periodic noise analysis and its devices are silent in transient. The figure is an estimate: the
* total noise of each node in a phase held static is what the opening switches freeze on the capacitors, and
* measure.noise shapes it with the filter's own transfer from that point and adds kT/C of the branch capacitors.
.param phi1=1
.include filter_phase.inc

* Bench-only probes of the voltage across each integrating capacitor, differential: the charge that it keeps when
* phi2 ends: (out1p - vg1n) - (out1n - vg1p) for CI1, likewise for CI2. Controlled sources are noiseless and draw
* nothing.
eci1a ci1a 0 out1p vg1n 1
eci1 ci1 ci1a vg1p out1n 1
eci2a ci2a 0 out2p vg2n 1
eci2 ci2 ci2a vg2p out2n 1

* the noise analysis needs an input source: a zero drive in series with each OTA output
vdrvp1 out1p drv1p dc 0 ac 0
vdrvn1 out1n drv1n dc 0 ac 0
vdrvp2 out2p drv2p dc 0 ac 0
vdrvn2 out2n drv2n dc 0 ac 0

.control
set num_threads=1
* The project's options skip ngspice's first direct Newton step (noopiter), which the whole-filter and clock
* generator operating points need at ss -40 C. This bench's phi2 operating point fails there without that step,
* so the bench takes it again. A reset brings back the netlist's options, so every reset below is followed by
* the option again; without it each operating point fell back to gmin stepping and took three times as long.
option noopiter=0

* In phi2 the figures are the noise across CI1 and CI2; in phi1 the noise of VO1, which CR2 samples.
* Integrated from 1 kHz, below the passband, to 10 GHz, far above every loop's unity gain. Flicker noise inside
* that range is counted as if it were white from sample to sample.
foreach ph 1 2
 if $ph = 2
  alterparam phi1=0
  set probes = ( ci1 ci2 )
 else
  set probes = ( vo1 )
 end
 reset
 option noopiter=0
 set before = $curplot
 op
 strcmp same $curplot $before
 if $same = 0
  echo "Error: no operating point in phi$ph"
  quit 1
 end
 foreach probe $probes
  set before = $curplot
  strcmp isvo1 $probe vo1
  if $isvo1 = 0
   noise v(out1p, out1n) vdrvp1 dec 10 1k 10g
  else
   noise v($probe) vdrvp1 dec 10 1k 10g
  end
  strcmp same $curplot $before
  if $same = 0
   echo "Error: no noise solution for $probe in phi$ph"
   quit 1
  end
  * the integrated totals are the plot that the analysis made last
  let v2 = onoise_total^2
  echo "vn_phi{$ph}_{$probe}_v2 = $&v2"
 end
end
quit
.endc

.end
