Hutquad OTA open-loop gain and headroom

.include cells/hq_ota.spice
.include cells/hq_cmfb.spice
.include cells/hq_otacm.spice
.include cells/hq_sc1.spice
.include cells/hq_sc2.spice
.include cells/hq_tg.spice
.include cells/hq_nsw.spice
.include cells/hq_bias.spice

* Both integrators held in phi2, where each OTA integrates; the control block starts from phi1
.param phi1=1
.include filter_phase.inc

* differential drive in series with each OTA output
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
* A 1 Tohm shunt on every node (rshunt) goes with it: with the PMOS boosters' power-down switches the extracted
* core's phi2 operating point failed at ss -40 C without it, and the gain moves by 0.0002 dB.
option noopiter=0 rshunt=1e12
let holdlimit = 5
let cmclimit = 200
let swing = 0.4
* ota.py reads the operating point of every signal-path device at each line that names them below. The extraction
* renumbers the devices, so the reads can't be written here.

* The phi1 operating point is the starting guess for phi2: at ss -40 C the phi2 one fails from scratch
op
alterparam phi1=0
reset
option noopiter=0 rshunt=1e12

* Check that each servo balanced its OTA
set before = $curplot
op
strcmp same $curplot $before
if $same = 0
 echo "Error: no operating point"
 quit 1
end
foreach ota 1 2
 let hold = 1e6*(i(v.xfilter.vh{$ota}p) + i(v.xfilter.vh{$ota}n))
 let cmc = 1000*(v(xfilter.cmc{$ota}) - v(vbn))
 let idd = 1e6*i(v.xfilter.vsupply{$ota})
 echo "hold_ua = $&hold (OTA$ota)"
 echo "cmc_mv = $&cmc (OTA$ota, from VBN)"
 echo "idd_ota{$ota}_ua = $&idd"
 if abs(hold) > holdlimit
  echo "Error: OTA$ota needs $&hold uA to hold its output CM"
  quit 1
 end
 if abs(cmc) > cmclimit
  echo "Error: CMC of OTA$ota is $&cmc mV from VBN"
  quit 1
 end
end

set case = vcm
* signal-path device operating points

* Take each gain from the OTA's own pins at 100 Hz
* The servo inductors are open there, so the ratio is the open-loop gain under the
* integrator, sampler and CMFB load.
foreach ota 1 2
 reset
 option noopiter=0 rshunt=1e12
 alter vdrvp{$ota} acmag = 0.5
 alter vdrvn{$ota} acmag = -0.5
 set before = $curplot
 ac lin 1 100 100
 strcmp same $curplot $before
 if $same = 0
  echo "Error: no AC solution for OTA$ota"
  quit 1
 end
 let gain = (v(drv{$ota}p) - v(drv{$ota}n))/(v(vg{$ota}p) - v(vg{$ota}n))
 let gdb = db(gain)
 let gdeg = 180/pi*ph(gain)
 echo "gain_ota{$ota}_db = $&gdb (phase $&gdeg deg)"
 echo "gain_db = $&gdb"
end

* Hold each output 0.2 V from VCM, OUTP high and then OUTP low, and take the operating point and the gain there
* A reset would undo the altered holds, so the drives are set and cleared by hand here.
foreach side p n
 let half = swing/2
 strcmp low $side n
 if $low = 0
  let half = -swing/2
 end
 foreach ota 1 2
  alter @v.xfilter.vh{$ota}p[dc] = half
  alter @v.xfilter.vh{$ota}n[dc] = -half
  alter vdrvp{$ota} acmag = 0
  alter vdrvn{$ota} acmag = 0
 end
 set before = $curplot
 op
 strcmp same $curplot $before
 if $same = 0
  echo "Error: no operating point with OUTP held $side"
  quit 1
 end
 foreach ota 1 2
  let hold = 1e6*(i(v.xfilter.vh{$ota}p) + i(v.xfilter.vh{$ota}n))
  let cmc = 1000*(v(xfilter.cmc{$ota}) - v(vbn))
  let out = 1000*(v(drv{$ota}p) - v(drv{$ota}n))
  echo "hold_swing_ua = $&hold (OTA$ota, OUTP held $side)"
  echo "cmc_swing_mv = $&cmc (OTA$ota, OUTP held $side, from VBN)"
  echo "out_swing_ota{$ota}_{$side}_mv = $&out"
  if abs(hold) > holdlimit
   echo "Error: OTA$ota needs $&hold uA to hold its output CM with OUTP held $side"
   quit 1
  end
  if abs(cmc) > cmclimit
   echo "Error: CMC of OTA$ota is $&cmc mV from VBN with OUTP held $side"
   quit 1
  end
 end
 set case = swing_{$side}
* signal-path device operating points

 foreach ota 1 2
  alter vdrvp{$ota} acmag = 0.5
  alter vdrvn{$ota} acmag = -0.5
  set before = $curplot
  ac lin 1 100 100
  strcmp same $curplot $before
  if $same = 0
   echo "Error: no AC solution for OTA$ota with OUTP held $side"
   quit 1
  end
  let gain = (v(drv{$ota}p) - v(drv{$ota}n))/(v(vg{$ota}p) - v(vg{$ota}n))
  let gdb = db(gain)
  echo "gain_swing_ota{$ota}_{$side}_db = $&gdb"
  echo "gain_swing_db = $&gdb"
  alter vdrvp{$ota} acmag = 0
  alter vdrvn{$ota} acmag = 0
 end
end
.endc

.end
