* Vitane model, diode and resistor block bench
.include {header}
.include {netlist}

vsupply vdd 0 dc {{vdd}}
vtrim_on trim_on 0 dc {{vdd}}

* Core with its mirror off
* One source holds va, vb and vref of a core whose mirror is off (vg on vdd), so one sweep gives
* each port's current against its voltage, and q2 gives Q2's own voltage under R1.
vport port 0 dc 0.1
vmeter_va port off_va 0
vmeter_vb port off_vb 0
vmeter_vref port off_vref 0
voff_ibn off_ibn 0 dc 0.3
xoff vdd 0 vdd off_va off_vb off_vref off_ibn off_va_tap off_r3_4 off_r3_3 off_r3_2 off_r3_1 off_r3_0 vitane_core
xoff_trim off_r3_4 off_r3_3 off_r3_2 off_r3_1 off_r3_0 trim_on 0 0 0 0 0 vitane_trim

.control
set wr_singlescale
set wr_vecnames
* resistors at a port voltage where the diodes are off
echo "ports: resistors, {temperatures}"
dc temp {temp_start} {temp_stop} {temp_step}
wrdata resistors.txt i(vmeter_va) i(vmeter_vb) i(vmeter_vref) v(xoff.q2)
echo "ports: diodes, {temperatures}"
dc vport {port_start} {port_stop} {port_step} temp {temp_start} {temp_stop} {temp_step}
wrdata ports.txt i(vmeter_va) i(vmeter_vb) i(vmeter_vref) v(xoff.q2)
echo "ports: done"
.endc
.end
