* Vitane bench fixture

* trim pins at code, 16 (10000) unless the bench is run at another
* Each pin has 1 kohm to its level and 1 Tohm to the other, so that a code is a parameter.
.param code=16
.param bit4={floor(code / 16)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit0={code - 2 * floor(code / 2)}
rtrim4 vdd trim4 {bit4 > 0.5 ? 1e3 : 1e12}
rtrim4_low trim4 0 {bit4 > 0.5 ? 1e12 : 1e3}
rtrim3 vdd trim3 {bit3 > 0.5 ? 1e3 : 1e12}
rtrim3_low trim3 0 {bit3 > 0.5 ? 1e12 : 1e3}
rtrim2 vdd trim2 {bit2 > 0.5 ? 1e3 : 1e12}
rtrim2_low trim2 0 {bit2 > 0.5 ? 1e12 : 1e3}
rtrim1 vdd trim1 {bit1 > 0.5 ? 1e3 : 1e12}
rtrim1_low trim1 0 {bit1 > 0.5 ? 1e12 : 1e3}
rtrim0 vdd trim0 {bit0 > 0.5 ? 1e3 : 1e12}
rtrim0_low trim0 0 {bit0 > 0.5 ? 1e12 : 1e3}

* reference buffer input
xload vref 0 cap_cmim w=36.5u l=36.5u

* start-up rails metered apart
rsupply_startup supply_startup vdd_startup 10
vground_startup vss_startup 0 0

xdut vdd 0 vdd_startup vss_startup vref trim4 trim3 trim2 trim1 trim0 vitane
