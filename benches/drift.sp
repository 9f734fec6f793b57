* Vitane drift bench
.include ip/vitane.spice
.include benches/fixture.spice
.include benches/nodeset.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
vsupply_startup supply_startup 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 10

.control
* Sweep out from the corner's own temperature both ways, on the 5 C grid, because the first point
* starts Newton from the locked state that the power-up found at that temperature.
let start = 5 * floor(@rsupply[temp] / 5 + 0.5)
if start < -20
  let start = -20
end
if start > 85
  let start = 85
end
echo "drift: sweeps from $&start C"
set wr_singlescale
dc temp $&start 85 5
wrdata drift_hot.txt v(vref)
dc temp $&start -20 -5
wrdata drift_cold.txt v(vref)
.endc
.end
