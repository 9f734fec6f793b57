* Vitane core alone, mirror ratio
.options method=gear reltol=1e-4

vsupply supply 0 dc {vdd}
rsupply supply vdd 10

* M4 runs as the mirror's diode: its drain ibn feeds vg through 10 kohm and sinks into
* 330 kohm, about 1.5 uA at tt. Every unit then carries M4's current.
rgate ibn vg 10k
vmeter ibn meter dc 0
rload meter 0 330k

* trim at code 10000 is left out, so R3 is the whole string
xcore vdd 0 vg va vb vref ibn va_tap r3_4 r3_3 r3_2 r3_1 r3_0 vitane_core

.control
op
let unit = i(vmeter)
let total = -i(vsupply)
if unit < 1e-7
  echo "error: M4 carries $&unit A"
  quit 1
end
let ratio = total / unit
let unit_ua = unit * 1e6
echo "unit_current_ua = $&unit_ua"
echo "va_v = $&v(va)"
echo "vb_v = $&v(vb)"
echo "vref_v = $&v(vref)"
echo "ibn_v = $&v(ibn)"
echo "mirror_ratio = $&ratio"
.endc
.end
