* Vitane locked-state guess

* Guide the operating point to the locked state. Without it Newton starts from zero current and
* ngspice falls into gmin stepping, which took minutes at fast_hot.
.nodeset v(xdut.vg)={vdd-0.7} v(xdut.va)=0.6 v(xdut.vb)=0.6 v(vref)=0.6 v(xdut.ibn)=0.25
.nodeset v(xdut.xopamp.first)={vdd-0.47} v(xdut.xopamp.mirror)={vdd-0.47} v(xdut.xopamp.tail)=0.37
.nodeset v(xdut.xopamp.sink_gate)=0.25
.nodeset v(xdut.xstartup.ready)={vdd} v(xdut.xstartup.kick_gate)=0 v(xdut.xstartup.release)={vdd}
.nodeset v(xdut.xstartup.detect)=0
.nodeset v(xdut.xstartup.schmitt_p)={vdd} v(xdut.xstartup.schmitt_n)=0 v(xdut.xstartup.rail)={vdd}
