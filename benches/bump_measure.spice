* peak, mean, width, gain and floor of one bump, ramped from -10 mV to 0.6 V
* the deck names the swept source vsensor on node sensor, the output probe vmeasout, the input probe vmeasin
* and the output node iout
.control
set num_threads=1

* a corner every 5 mV and 5 ms, kept by linearize, makes every sample a solved point that follows the last,
* where a dc sweep under hspice compatibility is solved afresh at each point and falls back on gmin stepping
* the ramp starts below zero, because ngspice finds nothing in its first interval
let steps = 122
let corners = vector(2 * (steps + 1))
let n = 0
while n <= steps
  let corners[2 * n] = n * 5m
  let corners[2 * n + 1] = n * 5m - 10m
  let n = n + 1
end
alter @vsensor[pwl] = corners
save v(sensor) v(iout) i(vmeasout) i(vmeasin)
tran 5m 610m 0 5m
linearize

let peak = vecmax(i(vmeasout))
let level = 0.6065 * peak
* crossings either side of the peak, so a peak at the sweep's edge fails a measure and voids the run
meas tran summit max_at i(vmeasout)
meas tran left find v(sensor) when i(vmeasout)=$&level rise=last to=$&summit
meas tran right find v(sensor) when i(vmeasout)=$&level fall=1 from=$&summit
let middle = (left + right) / 2
meas tran input find i(vmeasin) when v(sensor)=$&middle
meas tran out_v find v(iout) when v(sensor)=$&middle

let peak_na = peak * 1e9
let mean_mv = middle * 1000
let width_mv = (right - left) / 2 * 1000
let gain = peak / input
* floor 300 mV from the mean, on whichever side stays inside the sweep
let far = middle + 0.3
if middle > 0.3
  let far = middle - 0.3
end
meas tran far_end find i(vmeasout) when v(sensor)=$&far
let floor_pct = far_end / peak * 100
print peak_na mean_mv width_mv gain floor_pct out_v
rusage time
.endc
