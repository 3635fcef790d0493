MELVA bump width law over the template mean and the well voltage

.param vfw=1.28
.param vr=0.3
.param vw={vfw}

* supply and bias
vsupply vdd 0 {vdd}
iref iref 0 0.5u
xbias vdd 0 iref s1 s2 vbp vcp vbn vcn bias
rs1 s1 0 600k
rs2 s2 0 600k

* sensor buffer and template DAC outputs
vcenter center 0 {vr}
vsweep sensor center pwl(0 -0.2 400m 0.2)
rsensor sensor vin 20k
csensor vin 0 1p
vdacr dacr 0 {vr}
rdacr dacr vr 20k
cdacr vr 0 1p
vdacw dacw 0 {vw}
rdacw dacw vw 20k
cdacw vw 0 1p
vdacf dacf 0 {vfw}
rdacf dacf vfw 20k
cdacf vfw 0 1p

xdut vdd 0 vin vr vw vfw iin iout vcp bump

* class sink and next stage
.include benches/bump_fixture.spice
xsink sinkd vbn vcn class_sink
vmeasin iin sinkd 0
vmeasout load iout 0
xnext load vdd vcp next_stage

.control
set num_threads=1
let vfw_v = @vdacf[dc]
* the wells top out at the lowest supply, 1.62 V, at every corner
let vtop = 1.62
let rows = 5
let columns = 6
let vrs = 0.15 + 0.075 * vector(rows)
let dvws = (vtop - vfw_v) * vector(columns) / (columns - 1)
let gains = vector(rows * columns)
let widths = vector(rows * columns)

* one vin ramp for every grid point, 200 mV either side of the mean
* a transient rather than a dc sweep, because under hspice compatibility ngspice solves every dc point afresh from
* its initial junction voltages, and the bump's weak-inversion nodes then need gmin stepping at almost every point
* the ramp has a corner every 10 mV and 10 ms, and linearize keeps the corners alone, so the samples are those of
* the former 10 mV sweep; the ramp's displacement current of about 1 pA moves a crossing by about 2 uV
* a sample falls on the mean, and the 60.65 % level sits at the inflection, so the width is held to about 0.3 mV
* the crossings are sought on either side of the peak, so a missed crossing or a peak at the sweep's edge
* fails its measure, which voids the run rather than leaving a width from a stale or zero crossing
let steps = 40
let corners = vector(2 * (steps + 1))
let n = 0
while n <= steps
  let corners[2 * n] = n * 10m
  let corners[2 * n + 1] = -0.2 + n * 10m
  let n = n + 1
end
alter @vsweep[pwl] = corners
save v(sensor) i(vmeasout) i(vmeasin)

let j = 0
while j < rows
  let vrj = vrs[j]
  set row = "$&j"
  echo vr_{$row} = $&vrj
  alter vdacr dc = $&vrj
  alter vcenter dc = $&vrj
  let k = 0
  while k < columns
    let dvwk = dvws[k]
    set column = "$&k"
    if j = 0
      echo dvw_{$column} = $&dvwk
    end
    let vwk = vfw_v + dvwk
    alter vdacw dc = $&vwk
    tran 10m 400m 0 10m
    linearize
    let peak = vecmax(i(vmeasout))
    let level = 0.6065 * peak
    meas tran summit max_at i(vmeasout)
    meas tran left find v(sensor) when i(vmeasout)=$&level rise=last to=$&summit
    meas tran right find v(sensor) when i(vmeasout)=$&level fall=1 from=$&summit
    let middle = (left + right) / 2
    meas tran input find i(vmeasin) when v(sensor)=$&middle
    let sig = (right - left) / 2 * 1000
    let gain = peak / input
    echo sig_{$row}_{$column} = $&sig
    echo gain_{$row}_{$column} = $&gain
    let widths[j * columns + k] = sig
    let gains[j * columns + k] = gain
    destroy all
    let k = k + 1
  end
  let j = j + 1
end

* summary
let sigma_nat_mv = widths[2 * columns]
let sigma_max_mv = widths[columns - 1]
let gain_mean = mean(gains)
let gain_min = vecmin(gains)
let gain_max = vecmax(gains)
let gain_spread_pct = 0
let j = 0
while j < rows
  let top = widths[j * columns + columns - 1]
  if top < sigma_max_mv
    let sigma_max_mv = top
  end
  let j = j + 1
end
let n = 0
while n < rows * columns
  let deviation = abs(gains[n] / gain_mean - 1) * 100
  if deviation > gain_spread_pct
    let gain_spread_pct = deviation
  end
  let n = n + 1
end
print vfw_v sigma_nat_mv sigma_max_mv gain_spread_pct gain_min gain_max
rusage time
.endc
.end
