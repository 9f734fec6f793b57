* Vitane top level

.subckt vitane vdd vss vdd_startup vss_startup vref trim4 trim3 trim2 trim1 trim0

* blocks
xcore vdd vss vg va vb vref ibn va_tap r3_4 r3_3 r3_2 r3_1 r3_0 vitane_core
xopamp vdd vss vb va vg ibn vitane_opamp
xstartup vdd_startup vss_startup vg vref va va_tap vitane_startup
xtrim r3_4 r3_3 r3_2 r3_1 r3_0 trim4 trim3 trim2 trim1 trim0 vss vitane_trim

.ends vitane
