* Vitane model, mismatch block bench of the core

* One copy a run, each run with its own seed, because one operating point of many copies
* together takes minutes where a copy alone takes seconds.
.include {header}
.include {netlist}

vsupply vdd 0 dc {{vdd}}
vtrim_on trim_on 0 dc {{vdd}}

* One source holds va, vb and vref, and the gate source turns the mirror on.
vport port 0 dc {low}
vgate gate 0 dc {{vdd}}
vmeter_va port va 0
vmeter_vb port vb 0
vmeter_vref port vref 0
vibn ibn 0 dc 0.3
xcore vdd 0 gate va vb vref ibn va_tap r3_4 r3_3 r3_2 r3_1 r3_0 vitane_core
xtrim r3_4 r3_3 r3_2 r3_1 r3_0 trim_on 0 0 0 0 0 vitane_trim

.control
set wr_singlescale
set wr_vecnames
echo "spread: seed {seed}"
op
wrdata spread_resistors_{seed}.txt i(vmeter_va) i(vmeter_vb) i(vmeter_vref) v(xcore.q2)
alter vport dc = {va}
op
wrdata spread_diodes_{seed}.txt i(vmeter_va) i(vmeter_vb) i(vmeter_vref) v(xcore.q2)
alter vgate dc = {gate}
op
wrdata spread_mirrors_{seed}.txt i(vmeter_va) i(vmeter_vb) i(vmeter_vref) v(xcore.q2)
echo "spread: done"
.endc
.end
