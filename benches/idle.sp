* Vitane idle bench
.include ip/vitane.spice
.include benches/window.spice
.options method=gear reltol=1e-4

* blocks wired as in the top level and under its instance names, with a meter on each of the
* start-up's core pins, so that benches/nodeset.spice powers this bench up as it does the others
.subckt vitane_metered vdd vss vdd_startup vss_startup vref trim4 trim3 trim2 trim1 trim0
xcore vdd vss vg va vb vref ibn va_tap r3_4 r3_3 r3_2 r3_1 r3_0 vitane_core
xopamp vdd vss vb va vg ibn vitane_opamp
xstartup vdd_startup vss_startup startup_vg startup_vref startup_va startup_va_tap vitane_startup
xtrim r3_4 r3_3 r3_2 r3_1 r3_0 trim4 trim3 trim2 trim1 trim0 vss vitane_trim
vmeter_vg vg startup_vg 0
vmeter_vref vref startup_vref 0
vmeter_va va startup_va 0
vmeter_va_tap va_tap startup_va_tap 0
.ends vitane_metered

* rail ramp, 10 us, for the power-up
vsupply supply 0 dc {supply_dc} pwl(0 0 10u {vdd})
rsupply supply vdd 10
vsupply_startup supply_startup 0 dc {supply_dc} pwl(0 0 10u {vdd})
rsupply_startup supply_startup vdd_startup 10
vground_startup vss_startup 0 0

* trim at code 10000
rtrim4 vdd trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* reference buffer input
xload vref 0 cap_cmim w=36.5u l=36.5u

xdut vdd 0 vdd_startup vss_startup vref trim4 trim3 trim2 trim1 trim0 vitane_metered
.include benches/nodeset.spice

.control
* locked state
* The figures are the operating point after lock-in, which Newton reaches from the power-up's
* last point. The 400 us transient that this replaces spent four fifths of its time on a flat
* tail and still averaged a sense chain that settles at nanoamps.
op
let vref_v = v(vref)
let moved = abs(vref_v - tran1.end_vref) * 1e3
if moved > 2
  echo "error: vref moved $&moved mV from the power-up's end to the operating point, so Newton left the locked state"
  quit 1
end
* the trigger's input and output where the power-up left them, since a failed operating point
* that falls back to a transient one can leave a latch between its states
let ready_moved = abs(v(xdut.xstartup.ready) - tran1.end_ready) * 1e3
let kick_moved = abs(v(xdut.xstartup.kick_gate) - tran1.end_kick_gate) * 1e3
if ready_moved > 20 | kick_moved > 20
  echo "error: ready moved $&ready_moved mV and kick_gate $&kick_moved mV from the power-up's end, so the start-up left its state"
  quit 1
end

* currents as magnitudes in their row units
* The start-up's exchange with the core is the sum of the magnitudes on its four core pins, so
* that a current taken from one net can't cancel one pushed into another.
let idd = abs(i(vsupply) + i(vsupply_startup)) * 1e6
let draw = abs(i(vsupply_startup)) * 1e9
let inject_vg = abs(i(v.xdut.vmeter_vg)) * 1e9
let inject_vref = abs(i(v.xdut.vmeter_vref)) * 1e9
let inject_va = abs(i(v.xdut.vmeter_va)) * 1e9
let inject_va_tap = abs(i(v.xdut.vmeter_va_tap)) * 1e9
let inject = inject_vg + inject_vref + inject_va + inject_va_tap

* the zero-current detector's distance below its threshold, from the model's own threshold
let zero_vgs = @n.xdut.xstartup.xzero.nsg13_lv_nmos[vgs]
let zero_vth = @n.xdut.xstartup.xzero.nsg13_lv_nmos[vth]
let zero_margin = zero_vth - zero_vgs
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd"
echo "startup_draw_na = $&draw"
echo "startup_inject_na = $&inject"
echo "inject_vg_na = $&inject_vg"
echo "inject_vref_na = $&inject_vref"
echo "inject_va_na = $&inject_va"
echo "inject_va_tap_na = $&inject_va_tap"
echo "zero_vgs_v = $&zero_vgs"
echo "zero_margin_v = $&zero_margin"
.endc
.end
