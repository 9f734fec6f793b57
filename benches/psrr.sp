* Vitane supply rejection bench
.include ip/vitane.spice
.include benches/window.spice
.include benches/fixture.spice
.include benches/nodeset.spice

* both rails carry the ripple, as they are tied at integration
vsupply supply 0 dc {supply_dc} ac 1 pwl(0 0 10u {vdd})
vsupply_startup supply_startup 0 dc {supply_dc} ac 1 pwl(0 0 10u {vdd})
rsupply supply vdd 10

.control
op
if v(vref) < vref_low | v(vref) > vref_high
  echo "error: vref $&v(vref) V is outside $&vref_low to $&vref_high V, so the operating point is not the locked one"
  quit 1
end
ac dec 20 1 10meg
meas ac ripple find vdb(vref) at=1k
let rejection = -ripple
echo "psrr_db = $&rejection"
.endc
.end
