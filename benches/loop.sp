* Vitane loop bench
.include ip/vitane.spice
.include benches/window.spice

* blocks wired as in the top level and under its instance names, with the loop broken at the
* op-amp output, so that benches/nodeset.spice serves this bench as it serves the others
.subckt vitane_loop_open vdd vss vdd_startup vss_startup vref trim4 trim3 trim2 trim1 trim0
xcore vdd vss vg va vb vref ibn va_tap r3_4 r3_3 r3_2 r3_1 r3_0 vitane_core
xopamp vdd vss vb va opamp_out ibn vitane_opamp
xstartup vdd_startup vss_startup vg vref va va_tap vitane_startup
xtrim r3_4 r3_3 r3_2 r3_1 r3_0 trim4 trim3 trim2 trim1 trim0 vss vitane_trim
* Tian probe between the op-amp output and every gate on vg
vprobe vg opamp_out dc 0 ac 1
iprobe vss vg dc 0 ac 0
.ends vitane_loop_open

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
xload vref 0 cap_cmim w=36.5u l=36.5u

xdut vdd 0 vdd_startup vss_startup vref trim4 trim3 trim2 trim1 trim0 vitane_loop_open
.include benches/nodeset.spice

.control
op
if v(vref) < vref_low | v(vref) > vref_high
  echo "error: vref $&v(vref) V is outside $&vref_low to $&vref_high V, so the operating point is not the locked one"
  quit 1
end
set wr_singlescale

* voltage injection
ac dec 20 1 100meg
wrdata loop_voltage.txt v(xdut.opamp_out) v(xdut.vg)

* current injection
alter v.xdut.vprobe acmag=0
alter i.xdut.iprobe acmag=1
ac dec 20 1 100meg
wrdata loop_current.txt i(v.xdut.vprobe)
.endc
.end
