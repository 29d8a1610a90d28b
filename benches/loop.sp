Hutquad OTA and bias loop stability

.include cells/hq_ota.spice
.include cells/hq_cmfb.spice
.include cells/hq_otacm.spice
.include cells/hq_sc1.spice
.include cells/hq_sc2.spice
.include cells/hq_tg.spice
.include cells/hq_nsw.spice
.include cells/hq_bias.spice

* Both integrators, phi1 first; the control block switches to phi2
.param phi1=1
.include filter_phase.inc

* loop-break probes, one set per OTA
* loop.py runs this deck with both OTAs as hq_otacm_brk, which adds the booster breaks
vbrkp1 out1p drv1p dc 0 ac 0
vbrkn1 out1n drv1n dc 0 ac 0
iinjp1 0 drv1p dc 0 ac 0
iinjn1 0 drv1n dc 0 ac 0
vbrkp2 out2p drv2p dc 0 ac 0
vbrkn2 out2n drv2n dc 0 ac 0
iinjp2 0 drv2p dc 0 ac 0
iinjn2 0 drv2n dc 0 ac 0

.control
set num_threads=1
* The project's options skip ngspice's first direct Newton step (noopiter), which the whole-filter and clock
* generator operating points need at ss -40 C. This bench's phi2 operating point fails there without that step,
* so the bench takes it again. A reset brings back the netlist's options, so every reset below is followed by
* the option again; without it each operating point fell back to gmin stepping and took three times as long.
* A 1 Tohm shunt on every node (rshunt) goes with it, as in the ota bench: the model bench's copy of this deck
* lost its phi2 operating point at ss -40 C on the extracted core without it.
option noopiter=0 rshunt=1e12
let holdlimit = 5
let cmclimit = 200

foreach ph 1 2
 * Hold the switches in this phase
 * Every analysis starts from a reset circuit: an operating point taken right after another one
 * failed to converge at ss -40 C.
 if $ph = 2
  alterparam phi1=0
 end

 * Check that each servo balanced its OTA
 reset
 option noopiter=0 rshunt=1e12
 set before = $curplot
 op
 strcmp same $curplot $before
 if $same = 0
  echo "Error: no operating point in phi$ph"
  quit 1
 end
 foreach ota 1 2
  let hold = 1e6*(i(v.xfilter.vh{$ota}p) + i(v.xfilter.vh{$ota}n))
  let cmc = 1000*(v(xfilter.cmc{$ota}) - v(vbn))
  echo "hold_ua = $&hold (OTA$ota, phi$ph)"
  echo "cmc_mv = $&cmc (OTA$ota, phi$ph, from VBN)"
  if abs(hold) > holdlimit
   echo "Error: OTA$ota in phi$ph needs $&hold uA to hold its output CM"
   quit 1
  end
  if abs(cmc) > cmclimit
   echo "Error: CMC of OTA$ota in phi$ph is $&cmc mV from VBN"
   quit 1
  end
 end

 * Break each loop with a voltage and then a current injection
 * With Tv = -v(drv)/v(out) and Ti = i(drv)/i(out), the return ratio is
 * T = (Tv Ti - 1)/(Tv + Ti + 2), exact for a single break point.
 foreach ota 1 2
  foreach sg -1 1
   if $sg < 0
    set mode = dm
    set half = -0.5
   else
    set mode = cm
    set half = 0.5
   end

   reset
   option noopiter=0 rshunt=1e12
   alter vbrkp{$ota} acmag = 0.5
   alter vbrkn{$ota} acmag = $half
   set before = $curplot
   ac dec 20 1k 10g
   strcmp same $curplot $before
   if $same = 0
    echo "Error: voltage injection failed, OTA$ota phi$ph $mode"
    quit 1
   end
   set vplot = $curplot
   let tv = -(v(drv{$ota}p) + $sg*v(drv{$ota}n))/(v(out{$ota}p) + $sg*v(out{$ota}n))

   reset
   option noopiter=0 rshunt=1e12
   alter iinjp{$ota} acmag = 0.5
   alter iinjn{$ota} acmag = $half
   set before = $curplot
   ac dec 20 1k 10g
   strcmp same $curplot $before
   if $same = 0
    echo "Error: current injection failed, OTA$ota phi$ph $mode"
    quit 1
   end
   let iload = -(i(vbrkp{$ota}) + $sg*i(vbrkn{$ota}))
   let ti = (1 - iload)/iload

   * Read the margin at the first fall through unity
   let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
   let tmag = mag(t)
   let tdeg = 180/pi*cph(t)
   let t1k = db(t[0])
   meas ac fc when tmag=1 fall=1
   meas ac phc find tdeg when tmag=1 fall=1
   let pm = 180 + phc
   let fcmhz = fc/1e6
   echo "t1k_ota{$ota}_phi{$ph}_{$mode}_db = $&t1k"
   echo "fc_ota{$ota}_phi{$ph}_{$mode}_mhz = $&fcmhz"
   echo "pm_ota{$ota}_phi{$ph}_{$mode}_deg = $&pm"
   echo "pm_deg = $&pm"
  end
 end

 * Break each gain-boost loop at its booster's input, on one side at a time
 * loop.py brings out both sides of each booster input as b<ota><node>_drive and _gate, with a probe between.
 foreach ota 1 2
  foreach node foldp foldn srcp srcn
   reset
   option noopiter=0 rshunt=1e12
   alter v.xfilter.vbb{$ota}{$node} acmag = 1
   set before = $curplot
   ac dec 20 1k 10g
   strcmp same $curplot $before
   if $same = 0
    echo "Error: voltage injection failed, booster $node of OTA$ota phi$ph"
    quit 1
   end
   set vplot = $curplot
   let tv = -v(xfilter.b{$ota}{$node}_drive)/v(xfilter.b{$ota}{$node}_gate)

   reset
   option noopiter=0 rshunt=1e12
   alter i.xfilter.ibb{$ota}{$node} acmag = 1
   set before = $curplot
   ac dec 20 1k 10g
   strcmp same $curplot $before
   if $same = 0
    echo "Error: current injection failed, booster $node of OTA$ota phi$ph"
    quit 1
   end
   let iload = -i(v.xfilter.vbb{$ota}{$node})
   let ti = (1 - iload)/iload

   let tb = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
   let tbmag = mag(tb)
   let tbdeg = 180/pi*cph(tb)
   let tb1k = db(tb[0])
   meas ac fcb when tbmag=1 fall=1
   meas ac phb find tbdeg when tbmag=1 fall=1
   let pmb = 180 + phb
   let fcbmhz = fcb/1e6
   echo "boost_t1k_ota{$ota}_phi{$ph}_{$node}_db = $&tb1k"
   echo "boost_fc_ota{$ota}_phi{$ph}_{$node}_mhz = $&fcbmhz"
   echo "boost_pm_ota{$ota}_phi{$ph}_{$node}_deg = $&pmb"
   echo "boost_pm_deg = $&pmb"
  end
 end

 * Break the bias generator's VBN follower loop at the follower's gate
 * loop.py brings out the diode node as bvbn_drive and the follower's gate as bvbn_gate, with a probe between.
 reset
 option noopiter=0 rshunt=1e12
 alter vbvbn acmag = 1
 set before = $curplot
 ac dec 20 1k 10g
 strcmp same $curplot $before
 if $same = 0
  echo "Error: voltage injection failed, VBN follower phi$ph"
  quit 1
 end
 set vplot = $curplot
 let tv = -v(bvbn_drive)/v(bvbn_gate)

 reset
 option noopiter=0 rshunt=1e12
 alter ibvbn acmag = 1
 set before = $curplot
 ac dec 20 1k 10g
 strcmp same $curplot $before
 if $same = 0
  echo "Error: current injection failed, VBN follower phi$ph"
  quit 1
 end
 let iload = -i(vbvbn)
 let ti = (1 - iload)/iload

 let tf = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
 let tfmag = mag(tf)
 let tfdeg = 180/pi*cph(tf)
 let tf1k = db(tf[0])
 meas ac fcf when tfmag=1 fall=1
 meas ac phf find tfdeg when tfmag=1 fall=1
 let pmf = 180 + phf
 let fcfmhz = fcf/1e6
 echo "vbn_t1k_phi{$ph}_db = $&tf1k"
 echo "vbn_fc_phi{$ph}_mhz = $&fcfmhz"
 echo "vbn_pm_phi{$ph}_deg = $&pmf"
 echo "vbn_pm_deg = $&pmf"
end
.endc

.end
