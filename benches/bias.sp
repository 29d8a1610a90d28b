Hutquad bias generator testbench

.include cells/hq_bias.spice

* supplies and reference
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vpd pd 0 pwl(0 {vdd} 200n {vdd} 201n 0)
iref 0 iref {iref}
rref iref 0 10meg

xbias vdd 0 iref pd vbp vbpc vbnc vbn hq_bias

* estimated gate load of both OTAs
cvbp vbp vdd 3p
cvbpc vbpc vdd 0.5p
cvbnc vbnc 0 1p
cvbn vbn 0 2p

* unit replicas, drains at mid-supply, on their own supply
xrp1 rps vbp vddr vddr sg13_lv_pmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xrp2 rpo vbpc rps vddr sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vrpo rpo 0 {vdd/2}
xrn1 rns vbn 0 0 sg13_lv_nmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xrn2 rno vbnc rns 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vrno rno 0 {vdd/2}

.control
set num_threads=1

* supply level from a first operating point in power-down
op
let vdd_level = v(vdd)
set vdd_ref = "$&vdd_level"

* operating point with PD low
alter @vpd[pwl] = [ 0 0 1n 0 ]
op
echo "checking the operating point with PD low"
let vbp_op = v(vbp)
let vbpc_op = v(vbpc)
let vbnc_op = v(vbnc)
let vbn_op = v(vbn)
let p_vds = v(vddr) - v(rps)
let n_vds = v(rns)
let p_unit = i(vrpo) * 1e6
let n_unit = -i(vrno) * 1e6
echo "vbp_v = $&vbp_op"
echo "vbpc_v = $&vbpc_op"
echo "vbnc_v = $&vbnc_op"
echo "vbn_v = $&vbn_op"
echo "p_vds_v = $&p_vds"
echo "n_vds_v = $&n_vds"
echo "p_unit_ua = $&p_unit"
echo "n_unit_ua = $&n_unit"
set vbp_ref = "$&vbp_op"
set vbpc_ref = "$&vbpc_op"
set vbnc_ref = "$&vbnc_op"
set vbn_ref = "$&vbn_op"

* start in power-down, release PD at 200 ns
alter @vpd[pwl] = [ 0 $vdd_ref 200n $vdd_ref 201n 0 ]
echo "running the power-down release"
set tran_done = 0
tran 0.5n 1200n
let tran_end = time[length(time) - 1]
if tran_end ge 1199n
  set tran_done = 1
end

* supply current in power-down and after start-up
let isupply = -i(vdd)
let idle_a = -1
let supply_a = -1
meas tran idle_a avg isupply from=100n to=200n > /dev/null
meas tran supply_a avg isupply from=1100n to=1200n > /dev/null

* settling against the operating point
let err_bp = abs(v(vbp) - $vbp_ref)
let err_bpc = abs(v(vbpc) - $vbpc_ref)
let err_bnc = abs(v(vbnc) - $vbnc_ref)
let err_bn = abs(v(vbn) - $vbn_ref)
let err_p = (err_bp + err_bpc + abs(err_bp - err_bpc)) / 2
let err_n = (err_bnc + err_bn + abs(err_bnc - err_bn)) / 2
let err = (err_p + err_n + abs(err_p - err_n)) / 2
let err_end = -1
let settled_at = -1
meas tran err_end max err from=1100n to=1200n > /dev/null
meas tran settled_at when err=2m fall=last > /dev/null

* figures only from a complete transient
let found = vector(4)
let found[0] = idle_a
let found[1] = supply_a
let found[2] = err_end
let found[3] = settled_at
echo "transient_done = $tran_done"
if $tran_done eq 1 and vecmin(found) ge 0
  let idle = idle_a * 1e6
  let power = supply_a * $vdd_ref * 1e3
  let startup_err = err_end * 1e3
  let startup = (settled_at - 201n) * 1e9
  echo "idle_ua = $&idle"
  echo "power_mw = $&power"
  echo "startup_err_mv = $&startup_err"
  echo "startup_ns = $&startup"
else
  echo "the transient or a measure is missing, so no supply or start-up figure is printed"
end
.endc

.end
