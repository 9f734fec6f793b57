* Vitane model, mismatch block bench of the op-amp
* Every copy is its own instance on its own bounded servo, as in the op-amp block bench.
.include {header}
.include {netlist}

vsupply vdd 0 dc {{vdd}}
vcommon inn 0 dc {va}
vtarget target 0 dc {gate}
{opamps}

.control
set wr_singlescale
set wr_vecnames
echo "spread: op-amp offsets, {copies} copies"
op
wrdata spread_opamps.txt {opamp_vectors}
echo "spread: done"
.endc
.end
