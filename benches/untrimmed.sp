* Vitane untrimmed reference bench
.include ip/vitane.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

vsupply supply 0 pwl(0 0 10u {vdd})
vsupply_startup supply_startup 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

.save v(vref)

* Take vref from a transient after the supply ramp, because a failed operating point falls back
* to a transient one without a word and can leave the loop unsettled.
.control
* Hold the step to 50 ns, as in the idle bench, so that the kick's edges are resolved.
tran 0.2u 120u 0 50n
let last = time[length(time) - 1]
if last < 119.9e-6
  echo "error: the transient stopped at $&last s"
  quit 1
end
meas tran level avg v(vref) from=100u to=120u
if level < 0.55 | level > 0.65
  echo "error: vref $&level V is outside 0.55 to 0.65 V, so the reference did not lock"
  quit 1
end
echo "vref_untrimmed_v = $&level"
.endc
.end
