* Vitane drift bench
.include ip/vitane.spice
.include benches/fixture.spice
.include benches/nodeset.spice

vsupply supply 0 dc {supply_dc} pwl(0 0 10u {vdd})
vsupply_startup supply_startup 0 dc {supply_dc} pwl(0 0 10u {vdd})
rsupply supply vdd 10

.control
* Sweep out from the corner's own temperature both ways, on the 5 C grid, because the first point
* starts Newton from the locked state that the power-up found at that temperature. A device reports
* the circuit's temperature only once an analysis has run, so take it after one operating point.
op
let start = 5 * floor(@rsupply[temp] / 5 + 0.5)
if start < -20
  let start = -20
end
if start > 85
  let start = 85
end
set first = "$&start"
echo "drift: sweeps from $first C"

* Each sweep keeps three points or more, because the measure refuses a shorter trace, so at an
* end of the range the short sweep turns back two steps.
set hot = "85 5"
if start > 75
  let turn = start - 10
  set hot = "$&turn -5"
end
set cold = "-20 -5"
if start < -10
  let turn = start + 10
  set cold = "$&turn 5"
end
set wr_singlescale
dc temp $first $hot
wrdata drift_hot.txt v(vref)
dc temp $first $cold
wrdata drift_cold.txt v(vref)
.endc
.end
