* op-amp copy {index}
ibias_{index} vdd ibn_opamp_{index} dc {bias}
bservo_{index} offset_{index} 0 v = 0.02 * tanh((v(target) - v(out_{index})) / 0.02)
bdrive_{index} inp_{index} 0 v = v(inn) + v(offset_{index})
xopamp_{index} vdd 0 inp_{index} inn out_{index} ibn_opamp_{index} vitane_opamp
.nodeset v(out_{index})={gate} v(offset_{index})=0
