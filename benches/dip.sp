* Vitane rail-dip bench
.include ip/vitane.spice
.include benches/fixture.spice
.include benches/guesses.spice
.options method=gear reltol=1e-4

* lock after a 10 us ramp, then dip both rails to dip_v for dip_us from 100 us, and run 200 us past the return
* Each edge takes edge_us, 1 us by default, ten times the specification's fastest ramp, so that
* a dip to 0 V returns as hard as the rail can.
* The dip's start is fixed at 100 us, 64 us past the slowest lock, where measure/dip.py looks for it.
.param dip_v=0.5 dip_us=10 edge_us=1
.param dip_start=100e-6
.param edge={edge_us * 1e-6}
.param dip_length={dip_us}
.param rise_start={dip_start + edge + dip_length * 1e-6}
.csparam stop_time={dip_start + 2 * edge + dip_length * 1e-6 + 200e-6}
vsupply supply 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start + edge} {dip_v} {rise_start} {dip_v} {rise_start + edge} {vdd})
vsupply_startup supply_startup 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start + edge} {dip_v} {rise_start} {dip_v} {rise_start + edge} {vdd})
rsupply supply vdd 10

.save v(vref) v(supply) v(vdd_startup) v(vss_startup)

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

* Hold the step to 50 ns, as in the 10 us start-up, so that the kick's edges are resolved.
tran 50n $&stop_time 0 50n
let last = time[length(time) - 1]
if last < stop_time * 0.9999
  echo "error: the transient stopped at $&last s"
  quit 1
end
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
wrdata dip.txt v(vref) v(supply)
.endc
.end
