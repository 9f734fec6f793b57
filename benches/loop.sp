* Vitane loop bench
.include ip/vitane.spice
.options method=gear reltol=1e-4

vsupply supply 0 dc {vdd}
rsupply supply vdd 10
vsupply_startup supply_startup 0 dc {vdd}
rsupply_startup supply_startup vdd_startup 10

* trim at code 10000
rtrim4 vdd trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* blocks wired as in the top level, with the loop broken at the op-amp output
xcore vdd 0 vg va vb vref ibn va_tap r3_4 r3_3 r3_2 r3_1 r3_0 vitane_core
xopamp vdd 0 vb va opamp_out ibn vitane_opamp
xstartup vdd_startup 0 vg vref va va_tap vitane_startup
xtrim r3_4 r3_3 r3_2 r3_1 r3_0 trim4 trim3 trim2 trim1 trim0 0 vitane_trim
xload vref 0 cap_cmim w=36.5u l=36.5u

* locked-state guess, as benches/nodeset.spice gives it for the top level
.nodeset v(vg)={vdd-0.7} v(va)=0.6 v(vb)=0.6 v(vref)=0.6 v(ibn)=0.25
.nodeset v(xopamp.first)={vdd-0.47} v(xopamp.mirror)={vdd-0.47} v(xopamp.tail)=0.37
.nodeset v(xopamp.sink_gate)=0.25
.nodeset v(xstartup.ready)={vdd} v(xstartup.kick_gate)=0 v(xstartup.release)={vdd} v(xstartup.detect)=0
.nodeset v(xstartup.schmitt_p)=0.26 v(xstartup.schmitt_n)=0 v(xstartup.tail)={vdd-0.4} v(xstartup.tap_side)=0.1

* Tian probe between the op-amp output and every gate on vg
vprobe vg opamp_out dc 0 ac 1
iprobe 0 vg dc 0 ac 0

.control
op
if v(vref) < 0.582 | v(vref) > 0.618
  echo "error: vref $&v(vref) V is outside 0.582 to 0.618 V, so the operating point is not the locked one"
  quit 1
end
set wr_singlescale

* voltage injection
ac dec 20 1 100meg
wrdata loop_voltage.txt v(opamp_out) v(vg)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
wrdata loop_current.txt i(vprobe)
.endc
.end
