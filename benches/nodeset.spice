* Vitane locked-state guess

* Guide the operating point to the locked state. Without it Newton starts from zero current and
* ngspice falls into gmin stepping, which took minutes at fast_hot. Guess the start-up's inner nodes
* too. Without them the drift bench's operating point at ss failed gmin and source stepping and
* settled with the kick on.
.nodeset v(xdut.vg)={vdd-0.7} v(xdut.va)=0.6 v(xdut.vb)=0.6 v(vref)=0.6 v(xdut.ibn)=0.25
.nodeset v(xdut.xopamp.first)={vdd-0.47} v(xdut.xopamp.mirror)={vdd-0.47} v(xdut.xopamp.tail)=0.37
.nodeset v(xdut.xopamp.sink_gate)=0.25
.nodeset v(xdut.xstartup.ready)={vdd} v(xdut.xstartup.kick_gate)=0 v(xdut.xstartup.release)={vdd}
.nodeset v(xdut.xstartup.detect)=0 v(xdut.xstartup.schmitt_p)=0.26 v(xdut.xstartup.schmitt_n)=0
.nodeset v(xdut.xstartup.tail)={vdd-0.4} v(xdut.xstartup.tap_side)=0.1 v(xdut.xstartup.zero_mid)=0.41
.nodeset v(xdut.xstartup.gain_load_1)={vdd} v(xdut.xstartup.gain_load_2)={vdd} v(xdut.xstartup.gain_load_3)={vdd}
.nodeset v(xdut.xstartup.hold_1)=0 v(xdut.xstartup.hold_2)=0 v(xdut.xstartup.release_mid)=0
