* Vitane rail-dip bench
.include ip/vitane.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* lock after a 10 us ramp, then dip both rails to dip_v for dip_us from 300 us
* The rail falls and returns at 0.12 V/us, the specification's fastest ramp (1.2 V in 10 us). With
* 1 us edges the 10 us dip to 0 V stopped ngspice at tt and slow_cold as the kick came on late and
* hard on the rail's return, which is outside the specified ramps (design notes, Start-up).
* The dip's start is fixed at 300 us, where measure/dip.py looks for it.
.param dip_v=0.5 dip_us=10
.param dip_start=300e-6 slew=0.12e6
.param edge={(vdd - dip_v) / slew}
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
