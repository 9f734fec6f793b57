* Vitane noise bench
.include ip/vitane.spice
.include benches/window.spice
.include benches/fixture.spice
.include benches/nodeset.spice

vsupply supply 0 dc {supply_dc} ac 1 pwl(0 0 10u {vdd})
vsupply_startup supply_startup 0 dc {supply_dc} pwl(0 0 10u {vdd})
rsupply supply vdd 10

.control
op
if v(vref) < vref_low | v(vref) > vref_high
  echo "error: vref $&v(vref) V is outside $&vref_low to $&vref_high V, so the operating point is not the locked one"
  quit 1
end

* one point, because meas does not read noise plots
* The input source needs an ac value, otherwise ngspice aborts the analysis.
noise v(vref) vsupply lin 1 10k 10k
setplot noise1
let density_nv = onoise_spectrum * 1e9
echo "vref_nv_rthz = $&density_nv"
.endc
.end
