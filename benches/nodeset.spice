* Vitane locked-state guess

* Start every small-signal bench from the locked state at its own corner. A fixed guess goes stale
* with the corner and with every resize: vg locks at vdd - 0.755 V at slow_cold against vdd - 0.64 V
* at fast_low, and a guess 55 mV off sent the operating point into gmin stepping, which landed in
* the kick-on state or took 15 minutes. So the control block below powers the circuit up on a 10 us
* ramp, takes the guesses from the end of that transient, and reloads the circuit with them, so
* that the bench's own analysis starts Newton at the lock. The bench ramps its supplies with
* pwl(0 0 10u {vdd}) for this, and names the blocks as the fixture does (xdut).

* supplies and guesses at 0 V for the power-up's first operating point, then at vdd and at the
* power-up's end for the bench's own analysis. A source's dc value sets the transient's first
* operating point, so with the rail already at vdd, or with guesses of the locked state on a dead
* rail, that point met the same trouble as the bench's (20 minutes of gmin stepping at fast_low).
.param supply_dc=0
.csparam supply_final={vdd}

.include benches/guesses.spice

.control
* power up
echo "locked state: power-up transient, 10 us ramp"
* Hold the step to 50 ns with gear, as the start-up bench does. At 0.5 us the ramp stopped with
* 'timestep too small' on a Q2 unit at 3.7 to 6.8 us at tt and ss_bcs.
* End at 60 us, which is 24 us past the slowest lock (slow_cold, -20 C), because every point here
* costs about 23 ms of CPU and each sign-off run starts with this transient.
option method=gear
tran 0.2u 60u 0 50n
let last = length(time) - 1
let stop = time[last]
if stop < 59.9e-6
  echo "error: the power-up transient stopped at $&stop s"
  quit 1
end

* guesses from the end of the power-up
let guess = v(xdut.vg)[last]
alterparam lock_vg = $&guess
let guess = v(xdut.va)[last]
alterparam lock_va = $&guess
let guess = v(xdut.vb)[last]
alterparam lock_vb = $&guess
let guess = v(vref)[last]
alterparam lock_vref = $&guess
let guess = v(xdut.ibn)[last]
alterparam lock_ibn = $&guess
let guess = v(xdut.xopamp.first)[last]
alterparam lock_first = $&guess
let guess = v(xdut.xopamp.mirror)[last]
alterparam lock_mirror = $&guess
let guess = v(xdut.xopamp.tail)[last]
alterparam lock_tail = $&guess
let guess = v(xdut.xopamp.sink_gate)[last]
alterparam lock_sink_gate = $&guess
let end_vref = v(vref)[last]
let end_vg = v(xdut.vg)[last]
let end_ready = v(xdut.xstartup.ready)[last]
let end_kick_gate = v(xdut.xstartup.kick_gate)[last]
echo "locked state: vref $&end_vref V, vg $&end_vg V at the end of the power-up"

let guess = v(xdut.xstartup.ready)[last]
alterparam lock_startup_ready = $&guess
let guess = v(xdut.xstartup.kick_gate)[last]
alterparam lock_startup_kick_gate = $&guess
let guess = v(xdut.xstartup.release)[last]
alterparam lock_startup_release = $&guess
let guess = v(xdut.xstartup.detect)[last]
alterparam lock_startup_detect = $&guess
let guess = v(xdut.xstartup.schmitt_p)[last]
alterparam lock_startup_schmitt_p = $&guess
let guess = v(xdut.xstartup.schmitt_n)[last]
alterparam lock_startup_schmitt_n = $&guess
let guess = v(xdut.xstartup.tail)[last]
alterparam lock_startup_tail = $&guess
let guess = v(xdut.xstartup.tap_side)[last]
alterparam lock_startup_tap_side = $&guess
let guess = v(xdut.xstartup.zero_mid)[last]
alterparam lock_startup_zero_mid = $&guess
let guess = v(xdut.xstartup.gain_load_1)[last]
alterparam lock_startup_gain_load_1 = $&guess
let guess = v(xdut.xstartup.gain_load_2)[last]
alterparam lock_startup_gain_load_2 = $&guess
let guess = v(xdut.xstartup.gain_load_3)[last]
alterparam lock_startup_gain_load_3 = $&guess
let guess = v(xdut.xstartup.hold_1)[last]
alterparam lock_startup_hold_1 = $&guess
let guess = v(xdut.xstartup.hold_2)[last]
alterparam lock_startup_hold_2 = $&guess
let guess = v(xdut.xstartup.kick_hold)[last]
alterparam lock_startup_kick_hold = $&guess
let guess = v(xdut.xstartup.pull_mid)[last]
alterparam lock_startup_pull_mid = $&guess
let guess = v(xdut.xstartup.sense_1)[last]
alterparam lock_startup_sense_1 = $&guess
let guess = v(xdut.xstartup.sense_2)[last]
alterparam lock_startup_sense_2 = $&guess
let guess = v(xdut.xstartup.sense_3)[last]
alterparam lock_startup_sense_3 = $&guess
let guess = v(xdut.xstartup.sense_4)[last]
alterparam lock_startup_sense_4 = $&guess
let guess = v(xdut.xstartup.sense_5)[last]
alterparam lock_startup_sense_5 = $&guess
let guess = v(xdut.xstartup.sense_6)[last]
alterparam lock_startup_sense_6 = $&guess
let guess = v(xdut.xstartup.sense_7)[last]
alterparam lock_startup_sense_7 = $&guess

* reload with the guesses and the rail at vdd
alterparam supply_dc = $&supply_final
reset
.endc
