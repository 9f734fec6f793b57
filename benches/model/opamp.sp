* Vitane model, op-amp block bench
.include {header}
.include {netlist}

vsupply vdd 0 dc {{vdd}}

* Core conditions at each temperature
* The inverting input sits at va, the bias line takes M4's current, and out is held at the vg that
* the core's solution asks for, all from the core block bench.
bcommon inn 0 v = pwl(temper, {common_table})
bbias vdd ibn i = pwl(temper, {bias_table})
btarget target 0 v = pwl(temper, {target_table})

* Servo
* offset = inp - inn settles where out meets its target, so it is the input offset that the loop
* sees, systematic part and finite gain together. The servo is bounded to 20 mV, because a
* linear one also balances with inp volts above the rail and out at 0 V, where Newton lands.
bservo offset 0 v = 0.02 * tanh((v(target) - v(out)) / 0.02)
bdrive drive 0 v = v(inn) + v(offset)
vnoise drive drive_noise dc 0 ac 1
vmeter_inp drive_noise inp 0
vmeter_inn inn inn_pin 0
xopamp vdd 0 inp inn_pin out ibn vitane_opamp

.nodeset v(out)={{vdd-0.7}} v(offset)=0

.control
set wr_singlescale
set wr_vecnames
echo "opamp: offset, {temperatures}"
dc temp {temp_start} {temp_stop} {temp_step}
wrdata opamp_offset.txt v(offset) i(vmeter_inp) i(vmeter_inn) v(out)
echo "opamp: input noise at {temperature} C"
op
noise v(out) vnoise dec 10 {noise_start} {noise_stop}
setplot noise1
wrdata opamp_noise.txt inoise_spectrum
echo "opamp: done"
.endc
.end
