* Vitane model, mirror block bench
.include {header}
.include {netlist}

vsupply vdd 0 dc {{vdd}}
vtrim_on trim_on 0 dc {{vdd}}

* Mirror on, each branch into its own diode or resistor
* ibn sits near the op-amp's bias diode voltage, where M4 feeds it in the circuit.
vgate gate 0 dc {{vdd-0.7}}
von_ibn on_ibn 0 dc 0.3
xon vdd 0 gate on_va on_vb on_vref on_ibn on_va_tap on_r3_4 on_r3_3 on_r3_2 on_r3_1 on_r3_0 vitane_core
xon_trim on_r3_4 on_r3_3 on_r3_2 on_r3_1 on_r3_0 trim_on 0 0 0 0 0 vitane_trim

* Branch currents, metered on a copy
* A core with its mirror off is driven to each of xon's port voltages, so that the current it takes
* is the mirror branch's current at that drain voltage.
edrive_va drive_va 0 on_va 0 1
vmeter_m1 drive_va meter_va 0
edrive_vb drive_vb 0 on_vb 0 1
vmeter_m2 drive_vb meter_vb 0
edrive_vref drive_vref 0 on_vref 0 1
vmeter_m3 drive_vref meter_vref 0
vmeter_ibn meter_ibn 0 dc 0.3
xmeter vdd 0 vdd meter_va meter_vb meter_vref meter_ibn meter_va_tap meter_r3_4 meter_r3_3 meter_r3_2 meter_r3_1 meter_r3_0 vitane_core
xmeter_trim meter_r3_4 meter_r3_3 meter_r3_2 meter_r3_1 meter_r3_0 trim_on 0 0 0 0 0 vitane_trim

.control
set wr_singlescale
set wr_vecnames
echo "mirror: gate sweep, {temperatures}"
dc vgate {gate_start} {gate_stop} {gate_step} temp {temp_start} {temp_stop} {temp_step}
wrdata mirror.txt v(on_va) v(on_vb) v(on_vref) i(vmeter_m1) i(vmeter_m2) i(vmeter_m3) i(von_ibn)
echo "mirror: done"
.endc
.end
