* Vitane start-up comparator bench
.include ip/vitane.spice
.options method=gear reltol=1e-4

* rail ramp, 10 us, then the comparator's input swept down and back from 100 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vsupply_startup supply_startup 0 pwl(0 0 10u {vdd})
rsupply_startup supply_startup vdd_startup 10
vground_startup vss_startup 0 0

* trim at code 10000
rtrim4 vdd trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* reference buffer input
xload vref 0 cap_cmim w=36.5u l=36.5u

* blocks wired as in the top level and under its instance names, the start-up's va_tap pin through
* the sweep
* The core holds every net at its locked value through its own impedances. The sweep raises the
* start-up's va_tap, so that vref - va_tap at the pin falls, by 60 mV in 20 us from 100 us, then
* by 100 mV more at 1 mV/us, and returns at 1 mV/us. With vref - va_tap near 130 mV at lock at
* slow_cold and at ff, -20 C, the pin's input passes the re-arm threshold on the way down and the
* release threshold on the way back. At that rate the trigger's delay of a few us reads as a few
* mV, late in both directions. A corner whose lock sits far from 130 mV needs its own sweep.
.subckt vitane_swept vdd vss vdd_startup vss_startup vref trim4 trim3 trim2 trim1 trim0
xcore vdd vss vg va vb vref ibn va_tap r3_4 r3_3 r3_2 r3_1 r3_0 vitane_core
xopamp vdd vss vb va vg ibn vitane_opamp
xstartup vdd_startup vss_startup vg vref va startup_va_tap vitane_startup
xtrim r3_4 r3_3 r3_2 r3_1 r3_0 trim4 trim3 trim2 trim1 trim0 vss vitane_trim
vsweep startup_va_tap va_tap pwl(0 0 100u 0 120u 0.06 220u 0.16 380u 0)
.ends vitane_swept

xdut vdd 0 vdd_startup vss_startup vref trim4 trim3 trim2 trim1 trim0 vitane_swept
.include benches/guesses.spice

.save v(vref) v(xdut.startup_va_tap) v(vdd_startup) v(xdut.xstartup.kick_gate)

.control
* Hold the step to 0.1 us, a tenth of a mV of sweep. At 0.25 us sample 2 at slow_cold, -20 C
* stopped with 'timestep too small' as the trigger flipped at the power-up's release.
tran 0.1u 400u 0 0.1u
let last = time[length(time) - 1]
if last < 399.9e-6
  echo "error: the transient stopped at $&last s"
  quit 1
end
set wr_singlescale
wrdata comparator.txt v(vref,xdut.startup_va_tap) v(xdut.xstartup.kick_gate) v(vdd_startup)
.endc
.end
