* Vitane idle bench
.include ip/vitane.spice
.options method=gear reltol=1e-4

* rail ramp, 10 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vsupply_startup supply_startup 0 pwl(0 0 10u {vdd})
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

* blocks wired as in the top level, with a meter on each of the start-up's core pins
xcore vdd 0 vg va vb vref ibn va_tap r3_4 r3_3 r3_2 r3_1 r3_0 vitane_core
xopamp vdd 0 vb va vg ibn vitane_opamp
xstartup vdd_startup vss_startup startup_vg startup_vref startup_va startup_va_tap vitane_startup
xtrim r3_4 r3_3 r3_2 r3_1 r3_0 trim4 trim3 trim2 trim1 trim0 0 vitane_trim
vmeter_vg vg startup_vg 0
vmeter_vref vref startup_vref 0
vmeter_va va startup_va 0
vmeter_va_tap va_tap startup_va_tap 0

.save v(vref) v(vg) i(vsupply) i(vsupply_startup)
.save i(vmeter_vg) i(vmeter_vref) i(vmeter_va) i(vmeter_va_tap)
.save @n.xstartup.xzero.nsg13_lv_nmos[vgs] @n.xstartup.xzero.nsg13_lv_nmos[vth]

.control
* Hold the step to 50 ns, so that the kick's edges are resolved.
tran 0.2u 400u 0 50n

* refuse a run that stopped early, since meas then reads an empty window as zero
let last = time[length(time) - 1]
if last < 399.9e-6
  echo "error: the transient stopped at $&last s"
  quit 1
end

meas tran vref_mean avg v(vref) from=350u to=400u
meas tran main_mean avg i(vsupply) from=350u to=400u
meas tran startup_mean avg i(vsupply_startup) from=350u to=400u
meas tran vg_mean avg i(vmeter_vg) from=350u to=400u
meas tran vref_pin_mean avg i(vmeter_vref) from=350u to=400u
meas tran va_mean avg i(vmeter_va) from=350u to=400u
meas tran va_tap_mean avg i(vmeter_va_tap) from=350u to=400u
meas tran zero_vgs avg @n.xstartup.xzero.nsg13_lv_nmos[vgs] from=350u to=400u
meas tran zero_vth avg @n.xstartup.xzero.nsg13_lv_nmos[vth] from=350u to=400u

* currents as magnitudes in their row units
* The start-up's exchange with the core is the sum of the magnitudes on its four core pins, so
* that a current taken from one net can't cancel one pushed into another.
let idd = abs(main_mean + startup_mean) * 1e6
let draw = abs(startup_mean) * 1e9
let inject = (abs(vg_mean) + abs(vref_pin_mean) + abs(va_mean) + abs(va_tap_mean)) * 1e9
let inject_vg = abs(vg_mean) * 1e9
let inject_vref = abs(vref_pin_mean) * 1e9
let inject_va = abs(va_mean) * 1e9
let inject_va_tap = abs(va_tap_mean) * 1e9
* the zero-current detector's distance below its threshold, from the model's own threshold
let zero_margin = zero_vth - zero_vgs
echo "vref_v = $&vref_mean"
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
