* Vitane start-up bench
.include ip/vitane.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* rail ramp of ramp_us to vdd, then 400 us at vdd
.param ramp_us=10
.csparam stop_time={ramp_us * 1e-6 + 400e-6}
* Hold the step to 50 ns on a short ramp and 1 us on a long one, so that the kick's edges are resolved.
.csparam max_step={ramp_us < 100 ? 50e-9 : 1e-6}
vsupply supply 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
vsupply_startup supply_startup 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
rsupply supply vdd 10

.save v(vref) v(supply) i(vsupply) i(vsupply_startup)

.control
tran $&max_step $&stop_time 0 $&max_step
let last = time[length(time) - 1]
if last < stop_time * 0.9999
  echo "error: the transient stopped at $&last s"
  quit 1
end

* peaks over the whole run, supply current from both rails
let supply_current = -(i(vsupply) + i(vsupply_startup))
let vref_peak = vecmax(v(vref))
let idd_peak = vecmax(supply_current) * 1e6
echo "vref_peak_v = $&vref_peak"
echo "idd_peak_ua = $&idd_peak"

set wr_singlescale
wrdata startup.txt v(vref) v(supply)
.endc
.end
