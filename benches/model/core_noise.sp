* Vitane model, core noise bench
.include {header}
.include {netlist}

vsupply vdd 0 dc {{vdd}} 
vtrim_on trim_on 0 dc {{vdd}}

* Core at its solved operating point
* Every port is held by a source, so each source carries the short-circuit noise current of its
* node, and a transresistance of 1 ohm turns it into a voltage that .noise can read.
vgate gate 0 dc {gate} ac 1
von_va on_va 0 dc {va}
von_vb on_vb 0 dc {vb}
von_vref on_vref 0 dc {vref}
von_ibn on_ibn 0 dc 0.3
xon vdd 0 gate on_va on_vb on_vref on_ibn on_va_tap on_r3_4 on_r3_3 on_r3_2 on_r3_1 on_r3_0 vitane_core
xon_trim on_r3_4 on_r3_3 on_r3_2 on_r3_1 on_r3_0 trim_on 0 0 0 0 0 vitane_trim
hon_va sense_on_va 0 von_va 1
hon_vb sense_on_vb 0 von_vb 1
hon_vref sense_on_vref 0 von_vref 1

* The same core with its mirror off, for the diodes' and resistors' share
voff_va off_va 0 dc {va}
voff_vb off_vb 0 dc {vb}
voff_vref off_vref 0 dc {vref}
voff_ibn off_ibn 0 dc 0.3
xoff vdd 0 vdd off_va off_vb off_vref off_ibn off_va_tap off_r3_4 off_r3_3 off_r3_2 off_r3_1 off_r3_0 vitane_core
xoff_trim off_r3_4 off_r3_3 off_r3_2 off_r3_1 off_r3_0 trim_on 0 0 0 0 0 vitane_trim
hoff_va sense_off_va 0 voff_va 1
hoff_vb sense_off_vb 0 voff_vb 1
hoff_vref sense_off_vref 0 voff_vref 1

.control
set wr_singlescale
set wr_vecnames
op
foreach node on_va on_vb on_vref off_va off_vb off_vref
  echo "core_noise: $node"
  noise v(sense_{{$node}}) vgate dec 10 {noise_start} {noise_stop}
  * the spectrum is the plot before the integrated one that noise leaves current
  setplot previous
  wrdata core_noise_{{$node}}.txt onoise_spectrum
  destroy all
end
echo "core_noise: done"
.endc
.end
