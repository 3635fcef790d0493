* peak, mean, width, gain and floor of one bump from its dc sweep
* the deck names the output probe vmeasout, the input probe vmeasin and the output node iout
.control
set num_threads=1
run
let peak = vecmax(i(vmeasout))
let level = 0.6065 * peak
* crossings either side of the peak, so a peak at the sweep's edge fails a measure and voids the run
meas dc summit max_at i(vmeasout)
meas dc left when i(vmeasout)=$&level rise=last to=$&summit
meas dc right when i(vmeasout)=$&level fall=1 from=$&summit
let middle = (left + right) / 2
meas dc input find i(vmeasin) at=$&middle
meas dc out_v find v(iout) at=$&middle

let peak_na = peak * 1e9
let mean_mv = middle * 1000
let width_mv = (right - left) / 2 * 1000
let gain = peak / input
* floor 300 mV from the mean, on whichever side stays inside the sweep
let far = middle + 0.3
if middle > 0.3
  let far = middle - 0.3
end
meas dc far_end find i(vmeasout) at=$&far
let floor_pct = far_end / peak * 100
print peak_na mean_mv width_mv gain floor_pct out_v
.endc
