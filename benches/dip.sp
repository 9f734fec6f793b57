* Vitane rail-dip bench
.include ip/vitane.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* lock after a 10 us ramp, then dip both rails to dip_v for dip_us from 300 us, with 1 us edges
* The dip's start is fixed at 300 us, where measure/dip.py looks for it.
.param dip_v=0.5 dip_us=10
.param dip_start=300e-6 edge=1e-6
.param dip_length={dip_us}
.param rise_start={dip_start + edge + dip_length * 1e-6}
.csparam stop_time={dip_start + 2 * edge + dip_length * 1e-6 + 400e-6}
vsupply supply 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start + edge} {dip_v} {rise_start} {dip_v} {rise_start + edge} {vdd})
vsupply_startup supply_startup 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start + edge} {dip_v} {rise_start} {dip_v} {rise_start + edge} {vdd})
rsupply supply vdd 10

.save v(vref) v(supply)

.control
* Hold the step to 50 ns, as in the 10 us start-up, so that the kick's edges are resolved.
tran 50n $&stop_time 0 50n
let last = time[length(time) - 1]
if last < stop_time * 0.9999
  echo "error: the transient stopped at $&last s"
  quit 1
end
set wr_singlescale
wrdata dip.txt v(vref) v(supply)
.endc
.end
