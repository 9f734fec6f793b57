* Vitane locked-state guesses

* Every guess is 0 V unless benches/nodeset.spice sets it from the end of its power-up. At 0 V they
* also give a power-up from a dead rail its first operating point: without them that point at
* mismatch sample 18 (tt) met a singular matrix on the resistors' inner nodes and spent over
* 30 minutes in gmin stepping before the ramp began. Nodes are named as the fixture names them (xdut).

* core and op-amp, from the power-up
.param lock_vg=0 lock_va=0 lock_vb=0 lock_vref=0 lock_ibn=0
.param lock_first=0 lock_mirror=0 lock_tail=0 lock_sink_gate=0
.nodeset v(xdut.vg)={lock_vg} v(xdut.va)={lock_va} v(xdut.vb)={lock_vb} v(vref)={lock_vref}
.nodeset v(xdut.ibn)={lock_ibn} v(xdut.xopamp.first)={lock_first} v(xdut.xopamp.mirror)={lock_mirror}
.nodeset v(xdut.xopamp.tail)={lock_tail} v(xdut.xopamp.sink_gate)={lock_sink_gate}

* start-up's inner nodes, from the power-up
* Without them the drift bench's operating point at ss failed gmin and source stepping and settled
* with the kick on, and after the mirror resize Newton failed at ff_wcs and gmin stepping ran for
* 14 minutes.
.param lock_startup_ready=0 lock_startup_kick_gate=0 lock_startup_release=0 lock_startup_detect=0
.param lock_startup_schmitt_p=0 lock_startup_schmitt_n=0 lock_startup_tail=0 lock_startup_tap_side=0
.param lock_startup_zero_mid=0 lock_startup_gain_load_1=0 lock_startup_gain_load_2=0 lock_startup_gain_load_3=0
.param lock_startup_hold_1=0 lock_startup_hold_2=0 lock_startup_kick_hold=0 lock_startup_pull_mid=0
.param lock_startup_sense_1=0 lock_startup_sense_2=0 lock_startup_sense_3=0 lock_startup_sense_4=0
.param lock_startup_sense_5=0 lock_startup_sense_6=0 lock_startup_sense_7=0
.nodeset v(xdut.xstartup.ready)={lock_startup_ready} v(xdut.xstartup.kick_gate)={lock_startup_kick_gate} v(xdut.xstartup.release)={lock_startup_release}
.nodeset v(xdut.xstartup.detect)={lock_startup_detect} v(xdut.xstartup.schmitt_p)={lock_startup_schmitt_p} v(xdut.xstartup.schmitt_n)={lock_startup_schmitt_n}
.nodeset v(xdut.xstartup.tail)={lock_startup_tail} v(xdut.xstartup.tap_side)={lock_startup_tap_side} v(xdut.xstartup.zero_mid)={lock_startup_zero_mid}
.nodeset v(xdut.xstartup.gain_load_1)={lock_startup_gain_load_1} v(xdut.xstartup.gain_load_2)={lock_startup_gain_load_2} v(xdut.xstartup.gain_load_3)={lock_startup_gain_load_3}
.nodeset v(xdut.xstartup.hold_1)={lock_startup_hold_1} v(xdut.xstartup.hold_2)={lock_startup_hold_2} v(xdut.xstartup.kick_hold)={lock_startup_kick_hold}
.nodeset v(xdut.xstartup.pull_mid)={lock_startup_pull_mid}
.nodeset v(xdut.xstartup.sense_1)={lock_startup_sense_1} v(xdut.xstartup.sense_2)={lock_startup_sense_2} v(xdut.xstartup.sense_3)={lock_startup_sense_3} v(xdut.xstartup.sense_4)={lock_startup_sense_4}
.nodeset v(xdut.xstartup.sense_5)={lock_startup_sense_5} v(xdut.xstartup.sense_6)={lock_startup_sense_6} v(xdut.xstartup.sense_7)={lock_startup_sense_7}
