* Vitane model, whole circuit against temperature
.include {header}
.include {netlist}
.include {root}/ip/vitane.spice
.include {root}/benches/fixture.spice
.include {root}/benches/nodeset.spice

vsupply supply 0 dc {{supply_dc}} pwl(0 0 10u {{vdd}})
vsupply_startup supply_startup 0 dc {{supply_dc}} pwl(0 0 10u {{vdd}})
rsupply supply vdd 10

.control
set wr_singlescale
set wr_vecnames
* Sweep out both ways from the temperature point nearest the corner's, where the power-up took
* its guesses. From 25 C the fast_hot guesses of 85 C sent the first point into gmin stepping.
echo "circuit: {temperatures}"
dc temp {sweep_start} {temp_stop} {temp_step}
wrdata circuit_hot.txt v(vref) v(xdut.va) v(xdut.vb) v(xdut.vg)
dc temp {sweep_start} {temp_start} -{temp_step}
wrdata circuit_cold.txt v(vref) v(xdut.va) v(xdut.vb) v(xdut.vg)
echo "circuit: done"
.endc
.end
