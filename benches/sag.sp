* Vitane rail-sag bench
.include ip/vitane.spice
.include benches/fixture.spice
.include benches/guesses.spice
.options method=gear reltol=1e-4

* lock after a 100 us ramp, then let both rails sag to sag_v over 300 us from 300 us and stay 20 ms
* The rail sits below the specified range, where the loop no longer holds vref. The start-up may
* kick once there, but must not cycle, and the trigger's input must end at a rail.
* The sag's start is fixed at 300 us, where measure/sag.py looks for it.
.param sag_v=0.82
.param sag_start=300e-6 sag_fall=300e-6 sag_hold=20e-3
.csparam stop_time={sag_start + sag_fall + sag_hold}
vsupply supply 0 pwl(0 0 100u {vdd} {sag_start} {vdd} {sag_start + sag_fall} {sag_v})
vsupply_startup supply_startup 0 pwl(0 0 100u {vdd} {sag_start} {vdd} {sag_start + sag_fall} {sag_v})
rsupply supply vdd 10

.save v(vref) v(supply) v(vdd_startup) v(xdut.xstartup.kick_gate) v(xdut.xstartup.ready)

.control
* Hold the step to 1 us, as in the 10 ms start-up.
tran 1u $&stop_time 0 1u
let last = time[length(time) - 1]
if last < stop_time * 0.9999
  echo "error: the transient stopped at $&last s"
  quit 1
end
set wr_singlescale
wrdata sag.txt v(vdd_startup) v(xdut.xstartup.kick_gate) v(xdut.xstartup.ready) v(vref)
.endc
.end
