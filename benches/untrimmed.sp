* Vitane untrimmed reference bench
.include ip/vitane.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* rail ramp, 10 us, for the power-up of benches/nodeset.spice
vsupply supply 0 dc {supply_dc} pwl(0 0 10u {vdd})
vsupply_startup supply_startup 0 dc {supply_dc} pwl(0 0 10u {vdd})
rsupply supply vdd 10
.include benches/nodeset.spice

* vref at lock, after the power-up
* A failed operating point falls back without a word, so the figure is refused where vref has left
* the power-up's end.
.control
op
let level = v(vref)
let moved = abs(level - tran1.end_vref) * 1e3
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
if level < 0.55 | level > 0.65
  echo "error: vref $&level V is outside 0.55 to 0.65 V, so the reference did not lock"
  quit 1
end
echo "vref_untrimmed_v = $&level"
.endc
.end
