Hutquad switch bench

.include cells/hq_tg.spice
.include cells/hq_nsw.spice

.param vcm={vdd/2}

* Drive the supply and the static gates
vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* Sweep both inputs from one source
* A sweep from -1 to 1 spans VCM +- 0.2 V on the TG and VCMI +- 0.05 V on the NMOS switch.
vsweep sweep 0 0
vtgmid tgmid 0 {vcm}
etgin tgin tgmid sweep 0 0.2
vnswmid nswmid 0 {vcmi}
enswin nswin nswmid sweep 0 0.05

* Force 1 mV across each closed switch
vtgdrop tgout tgin 1m
xtg tgin tgout on off vdd 0 hq_tg
vnswdrop nswout nswin 1m
xnsw nswin nswout on 0 hq_nsw

* Open a TG onto the hold capacitor at VCM
vqin qin 0 {vcm}
vqen qen 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
vqenb qenb 0 pwl(0 0 2n 0 2.5n {vdd})
xtgq qin hold qen qenb vdd 0 hq_tg
chold hold 0 0.44p

* Close a TG and an NMOS switch with both sides held
* The charge each gate source delivers over its edge, divided by VDD, is the load a clock driver sees.
vgin gin 0 {vcm}
vgen gen 0 pwl(0 0 2n 0 2.5n {vdd})
vgenb genb 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
xtgg gin gin gen genb vdd 0 hq_tg
vnin nin 0 {vcmi}
vnen nen 0 pwl(0 0 2n 0 2.5n {vdd})
xnswg nin nin nen 0 hq_nsw

.control
set num_threads=1

* Sweep Ron over the swing
echo "sw: dc sweep of TG and NMOS switch Ron"
let ron_max = -1e9
let ron_min = -1e9
let nsw_ron_max = -1e9
dc vsweep -1 1 0.01
let tg_ron = 1m/abs(i(vtgdrop))
let nsw_ron = 1m/abs(i(vnswdrop))
let ron_max = vecmax(tg_ron)
let ron_min = vecmin(tg_ron)
let nsw_ron_max = vecmax(nsw_ron)
if ron_max < -1e8 | ron_min < -1e8 | nsw_ron_max < -1e8
  echo "sw: the dc sweep failed"
  quit 1
end

* Find where the TG is weakest
let ron_max_at = tgin[0]
let k = 0
while k < length(tg_ron)
  if tg_ron[k] = ron_max
    let ron_max_at = tgin[k]
  end
  let k = k + 1
end
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_max_at_v = $&ron_max_at"
echo "nsw_ron_max_ohm = $&nsw_ron_max"

* Switch the gates
echo "sw: transient for charge injection and gate charge"
tran 5p 8n 0 10p
let hold_before_v = -1e9
let hold_after_v = -1e9
let supply_v = -1e9
let tg_en_charge_c = -1e9
let tg_enb_charge_c = -1e9
let nsw_en_charge_c = -1e9
meas tran hold_before_v find v(hold) at=1.9n
meas tran hold_after_v find v(hold) at=7.5n
meas tran supply_v find v(vdd) at=1n
meas tran tg_en_charge_c integ i(vgen) from=1.5n to=7.5n
meas tran tg_enb_charge_c integ i(vgenb) from=1.5n to=7.5n
meas tran nsw_en_charge_c integ i(vnen) from=1.5n to=7.5n
if hold_before_v < -1e8 | hold_after_v < -1e8 | supply_v < -1e8
  echo "sw: a transient measure failed"
  quit 1
end
if tg_en_charge_c < -1e8 | tg_enb_charge_c < -1e8 | nsw_en_charge_c < -1e8
  echo "sw: a transient measure failed"
  quit 1
end

* Convert to fC and fF
let tg_qinj = @chold[capacitance]*(hold_after_v - hold_before_v)*1e15
let tg_qinj_size = abs(tg_qinj)
let tg_cg_en = abs(tg_en_charge_c)/supply_v*1e15
let tg_cg_enb = abs(tg_enb_charge_c)/supply_v*1e15
let tg_cg = tg_cg_en + tg_cg_enb
let nsw_cg = abs(nsw_en_charge_c)/supply_v*1e15
echo "tg_qinj_signed_fc = $&tg_qinj"
echo "tg_qinj_fc = $&tg_qinj_size"
echo "tg_cg_en_ff = $&tg_cg_en"
echo "tg_cg_enb_ff = $&tg_cg_enb"
echo "tg_cg_ff = $&tg_cg"
echo "nsw_cg_ff = $&nsw_cg"
.endc

.end
