* Vitane start-up bench
.include ip/vitane.spice
.include benches/fixture.spice
.include benches/guesses.spice
.options method=gear reltol=1e-4

* rail ramp of ramp_us to vdd, then 200 us at vdd on a short ramp and 400 us on a long one
* The short ramp's run ends 200 us after it, twice the settle row's limit, because at its 50 ns step
* each further 100 us costs about 50 s of CPU in every sign-off run.
.param ramp_us=10
.csparam stop_time={ramp_us * 1e-6 + (ramp_us < 100 ? 200e-6 : 400e-6)}
* Hold the step to 50 ns on a short ramp and 1 us on a long one, so that the kick's edges are resolved.
.csparam max_step={ramp_us < 100 ? 50e-9 : 1e-6}
.csparam ramp_us={ramp_us} vdd_final={vdd}
vsupply supply 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
vsupply_startup supply_startup 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
rsupply supply vdd 10

.save v(vref) v(supply) v(vdd_startup) v(vss_startup) i(vsupply) i(vsupply_startup)

.control
* largest excursion of a start-up node beyond its rails
* Every net of the start-up and the four core nets it touches, against vdd_startup and
* vss_startup. tests/test_excursion.py checks that the list names every net of the start-up.
set startup_nodes = ( xdut.vg vref xdut.va xdut.va_tap xdut.xstartup.sense_1 xdut.xstartup.sense_2
+ xdut.xstartup.sense_3 xdut.xstartup.sense_4 xdut.xstartup.sense_5 xdut.xstartup.sense_6
+ xdut.xstartup.sense_7 xdut.xstartup.tail xdut.xstartup.tap_side xdut.xstartup.detect
+ xdut.xstartup.release xdut.xstartup.hold_1 xdut.xstartup.hold_2 xdut.xstartup.gain_load_1
+ xdut.xstartup.gain_load_2 xdut.xstartup.gain_load_3 xdut.xstartup.ready xdut.xstartup.zero_mid
+ xdut.xstartup.kick_gate xdut.xstartup.kick_hold xdut.xstartup.schmitt_p xdut.xstartup.schmitt_n
+ xdut.xstartup.pull_mid )
foreach node $startup_nodes
  save v($node)
end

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
let vref_final = v(vref)[length(time) - 1]
echo "vref_peak_v = $&vref_peak"
echo "vref_final_v = $&vref_final"
echo "idd_peak_ua = $&idd_peak"

* the comparator's input from the last release on, against its re-arm threshold
* Judge the kick against half the start-up's own rail, since a kick can come and go while the rail
* is still under half of its final value. With no release at all the start-up never kicked, and the
* floor is taken from the source's 1.08 V crossing, where settling is counted from.
let kick_level = v(xdut.xstartup.kick_gate) - v(vdd_startup) / 2
let release_at = -1
meas tran release_at when kick_level=0 fall=last
if release_at < 0
  let release_at = ramp_us * 1e-6 * 1.08 / vdd_final
  echo "the start-up never kicked, so the floor counts from $&release_at s"
end
let comparator_input = v(vref) - v(xdut.va_tap)
meas tran release_floor min comparator_input from=$&release_at to=$&stop_time
let release_floor_mv = release_floor * 1e3
echo "release_floor_mv = $&release_floor_mv"

* the start-up's nodes against its rails
let excursion = 0
foreach node $startup_nodes
  let above = vecmax(v($node) - v(vdd_startup))
  let below = vecmax(v(vss_startup) - v($node))
  if above > excursion
    let excursion = above
  end
  if below > excursion
    let excursion = below
  end
end
echo "startup_excursion_v = $&excursion"

set wr_singlescale
wrdata startup.txt v(vref) v(supply)
.endc
.end
