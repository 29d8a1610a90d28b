Hutquad clock generator testbench with its phase waveforms written out

.include ../../cells/hq_clkgen.spice

* Skip the direct Newton step of the operating point. At ss and -40 C it fails on
* this deck and leaves gmin and source stepping stuck, while gmin stepping alone converges.
.option noopiter

.param fclk=10e6
.param period={1/fclk}
.param tstart=10n
.param cycles=10
.csparam vdd_level={vdd}
.csparam period_s={period}
.csparam tstart_s={tstart}
.csparam tstop_s={tstart+(cycles+6)*period}
.csparam cycles_n={cycles}

* supply, clock from 50 ohm at 48% duty, power-down released in the fourth cycle
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {0.48*period-0.5n} {period})
rclk clks clk 50
vpd pd 0 pwl(0 {vdd} {tstart+3.2*period} {vdd} {tstart+3.2*period+1n} 0)

xclk vdd 0 clk pd p1 p1b p1e p2 p2b p2e smp hq_clkgen

* switch gate loads
cp1 p1 0 1.5p
cp1b p1b 0 1.5p
cp2 p2 0 1.5p
cp2b p2b 0 1.5p
cp1e p1e 0 1p
cp2e p2e 0 1p
csmp smp 0 0.2p

.control
set num_threads=1
save v(clk) v(pd) v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(p2e) v(smp) i(vdd)
echo "running $&cycles_n measured clock cycles"
set tran_done = 0
* The truncation error control places the points on the edges, so a 100 ps largest step reads every figure
* within 2 ps of a 20 ps one, with a quarter of the time points.
tran 10p $&tstop_s 0 100p
set wr_singlescale
set wr_vecnames
wrdata clk.txt v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(p2e) v(smp)
let tran_end = time[length(time) - 1]
if tran_end ge 0.999 * $&tstop_s
  set tran_done = 1
end

let half = 0.5 * $&vdd_level
let low = 0.1 * $&vdd_level
let high = 0.9 * $&vdd_level
let period = $&period_s
let first = $&tstart_s

* supply current, PD high with CLK running, then the measured cycles
let isupply = -i(vdd)
let idle_from = first + period
let idle_to = first + 3 * period
let run_from = first + 5 * period
let run_to = first + (5 + cycles_n) * period
let idle_a = -1
let run_a = -1
meas tran idle_a avg isupply from=$&idle_from to=$&idle_to > /dev/null
meas tran run_a avg isupply from=$&run_from to=$&run_to > /dev/null
let idle = idle_a * 1e6
let power = run_a * $&vdd_level * 1e3

* each figure of every measured cycle, from the fifth on
let cycles = cycles_n
let gaps = vector(2 * cycles)
let earlies = vector(2 * cycles)
let leads = vector(cycles)
let smp_lags = vector(cycles)
let early_gaps = vector(2 * cycles)
let usables = vector(2 * cycles)
let skews = vector(4 * cycles)
let edges = vector(14 * cycles)
let failed = (idle_a lt 0) + (run_a lt 0)
let index = 0
while index < cycles
  let td = first + (index + 5) * period
  let two = 2 * index
  let four = 4 * index
  let fourteen = 14 * index

  * crossings at 50%
  let tp2f = -1
  let tp1r = -1
  let tp1er = -1
  let tp1ef = -1
  let tp1f = -1
  let tp2r = -1
  let tp2er = -1
  let tp2ef = -1
  let tp2ef2 = -1
  let tsmf = -1
  let tsmr = -1
  let tp1bf = -1
  let tp1br = -1
  let tp2br = -1
  let tp2bf = -1
  meas tran tp2f when v(p2)=$&half fall=1 td=$&td > /dev/null
  meas tran tp1r when v(p1)=$&half rise=1 td=$&td > /dev/null
  meas tran tp1er when v(p1e)=$&half rise=1 td=$&td > /dev/null
  meas tran tp1ef when v(p1e)=$&half fall=1 td=$&td > /dev/null
  meas tran tp1f when v(p1)=$&half fall=1 td=$&td > /dev/null
  meas tran tp2r when v(p2)=$&half rise=1 td=$&td > /dev/null
  meas tran tp2er when v(p2e)=$&half rise=1 td=$&td > /dev/null
  meas tran tp2ef when v(p2e)=$&half fall=1 td=$&td > /dev/null
  meas tran tp2ef2 when v(p2e)=$&half fall=2 td=$&td > /dev/null
  meas tran tsmf when v(smp)=$&half fall=1 td=$&td > /dev/null
  meas tran tsmr when v(smp)=$&half rise=1 td=$&td > /dev/null
  meas tran tp1bf when v(p1b)=$&half fall=1 td=$&td > /dev/null
  meas tran tp1br when v(p1b)=$&half rise=1 td=$&td > /dev/null
  meas tran tp2br when v(p2b)=$&half rise=1 td=$&td > /dev/null
  meas tran tp2bf when v(p2b)=$&half fall=1 td=$&td > /dev/null

  * other phase fully off, at 10% and 90%
  let tp2off = -1
  let tp2boff = -1
  let tp2eoff = -1
  let tp1off = -1
  let tp1boff = -1
  let tp1eoff = -1
  meas tran tp2off when v(p2)=$&low fall=1 td=$&td > /dev/null
  meas tran tp2boff when v(p2b)=$&high rise=1 td=$&td > /dev/null
  meas tran tp2eoff when v(p2e)=$&low fall=1 td=$&td > /dev/null
  meas tran tp1off when v(p1)=$&low fall=1 td=$&td > /dev/null
  meas tran tp1boff when v(p1b)=$&high rise=1 td=$&td > /dev/null
  meas tran tp1eoff when v(p1e)=$&low fall=1 td=$&td > /dev/null

  * edges, 10 to 90%
  let edge = vector(14) - 1
  let k = 0
  foreach node p1 p1b p2 p2b p1e p2e smp
    let rise_time = -1
    let fall_time = -1
    meas tran rise_time trig v($node) val=$&low rise=1 td=$&td targ v($node) val=$&high rise=1 td=$&td > /dev/null
    meas tran fall_time trig v($node) val=$&high fall=1 td=$&td targ v($node) val=$&low fall=1 td=$&td > /dev/null
    let edge[$&k] = rise_time
    let k = k + 1
    let edge[$&k] = fall_time
    let k = k + 1
  end

  * count crossings not found
  let found = vector(21)
  let found[0] = tp2f
  let found[1] = tp1r
  let found[2] = tp1er
  let found[3] = tp1ef
  let found[4] = tp1f
  let found[5] = tp2r
  let found[6] = tp2er
  let found[7] = tp2ef
  let found[8] = tp2ef2
  let found[9] = tsmf
  let found[10] = tsmr
  let found[11] = tp1bf
  let found[12] = tp1br
  let found[13] = tp2br
  let found[14] = tp2bf
  let found[15] = tp2off
  let found[16] = tp2boff
  let found[17] = tp2eoff
  let found[18] = tp1off
  let found[19] = tp1boff
  let found[20] = tp1eoff
  let failed = failed + (vecmin(found) lt 0) + (vecmin(edge) lt 0)

  * store this cycle
  let gaps[$&two] = tp1r - tp2f
  let gaps[$&two + 1] = tp2r - tp1f
  let earlies[$&two] = tp1f - tp1ef
  let earlies[$&two + 1] = tp2f - tp2ef
  let early_gaps[$&two] = tp1er - tp2f
  let early_gaps[$&two + 1] = tp2er - tp1f
  let leads[$&index] = tp1ef - tsmf
  let smp_lags[$&index] = tsmr - tp1r
  let start = vector(6)
  let start[0] = tp1r
  let start[1] = tp1er
  let start[2] = tp1bf
  let start[3] = tp2off
  let start[4] = tp2boff
  let start[5] = tp2eoff
  let usables[$&two] = tp1ef - vecmax(start)
  let start[0] = tp2r
  let start[1] = tp2er
  let start[2] = tp2bf
  let start[3] = tp1off
  let start[4] = tp1boff
  let start[5] = tp1eoff
  let usables[$&two + 1] = tp2ef2 - vecmax(start)
  let skews[$&four] = abs(tp1r - tp1bf)
  let skews[$&four + 1] = abs(tp1f - tp1br)
  let skews[$&four + 2] = abs(tp2f - tp2br)
  let skews[$&four + 3] = abs(tp2r - tp2bf)
  let k = 0
  while k < 14
    let edges[$&fourteen + $&k] = edge[$&k]
    let k = k + 1
  end
  let index = index + 1
end

* worst of all cycles
echo "transient_done = $tran_done"
echo "failed_measures = $&failed"
if $tran_done eq 1 and failed eq 0
  let ns = 1e9
  let nonoverlap_min = vecmin(gaps) * ns
  let nonoverlap_max = vecmax(gaps) * ns
  let early_min = vecmin(earlies) * ns
  let early_max = vecmax(earlies) * ns
  let smp_lead = vecmin(leads) * ns
  let smp_lag = vecmin(smp_lags) * ns
  let early_gap = vecmin(early_gaps) * ns
  let usable = vecmin(usables) * ns
  let edge_max = vecmax(edges) * ns
  let skew_max = vecmax(skews) * ns
  echo "nonoverlap_min_ns = $&nonoverlap_min"
  echo "nonoverlap_max_ns = $&nonoverlap_max"
  echo "early_min_ns = $&early_min"
  echo "early_max_ns = $&early_max"
  echo "smp_lead_ns = $&smp_lead"
  echo "smp_after_p1_ns = $&smp_lag"
  echo "early_rise_gap_ns = $&early_gap"
  echo "usable_min_ns = $&usable"
  echo "edge_max_ns = $&edge_max"
  echo "skew_max_ns = $&skew_max"
  echo "power_mw = $&power"
  echo "idle_ua = $&idle"
else
  echo "the transient or a crossing is missing, so no timing figure is printed"
end
.endc

.end
