* Vitane trim bench
.include ip/vitane.spice
.options method=gear reltol=1e-4

* code steps
* Each bit is a pulse train, so the code counts up from 00000 by one every 50 us after 100 us of
* power-up. The pins are driven through 1 kohm with 1 us edges.
.param hold=50u start=100u edge=1u
vtrim0 drive0 0 pulse(0 {vdd} {start+hold} {edge} {edge} {hold-edge} {2*hold})
vtrim1 drive1 0 pulse(0 {vdd} {start+2*hold} {edge} {edge} {2*hold-edge} {4*hold})
vtrim2 drive2 0 pulse(0 {vdd} {start+4*hold} {edge} {edge} {4*hold-edge} {8*hold})
vtrim3 drive3 0 pulse(0 {vdd} {start+8*hold} {edge} {edge} {8*hold-edge} {16*hold})
vtrim4 drive4 0 pulse(0 {vdd} {start+16*hold} {edge} {edge} {16*hold-edge} {32*hold})
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k

* reference buffer input
xload vref 0 cap_cmim w=36.5u l=36.5u

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vsupply_startup supply_startup 0 pwl(0 0 10u {vdd})
rsupply_startup supply_startup vdd_startup 10

xdut vdd 0 vdd_startup 0 vref trim4 trim3 trim2 trim1 trim0 vitane

.save v(vref)

.control
tran 0.2u 1.7m 0 1u
let last = time[length(time) - 1]
if last < 1.6999e-3
  echo "error: the transient stopped at $&last s"
  quit 1
end

* level over the last 10 us of each code
let code = 0
while code < 32
  let stop = 100e-6 + (code + 1) * 50e-6
  let begin = stop - 10e-6
  meas tran level avg v(vref) from=$&begin to=$&stop
  echo "vref_code_$&code = $&level"
  let code = code + 1
end
.endc
.end
