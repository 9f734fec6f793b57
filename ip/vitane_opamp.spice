* Vitane op-amp

.subckt vitane_opamp vdd vss inp inn out ibn

* mirror ibn into the tail
xbias ibn ibn vss vss sg13_lv_nmos w=8u l=8u ng=1 $ gm/ID 16 at L 8u, tt table, vdsat 0.16 V, long for output resistance
xtail_a tail ibn vss vss sg13_lv_nmos w=8u l=8u ng=1 $ tail is three bias units, 3 x ibn, for the pair's noise
xtail_b tail ibn vss vss sg13_lv_nmos w=8u l=8u ng=1
xtail_c tail ibn vss vss sg13_lv_nmos w=8u l=8u ng=1

* sense the inputs
xinput_p first inp tail vss sg13_lv_nmos w=60u l=8u ng=12 $ gm/ID 24 at L 8u, tt table (20.5 ff), 480 um2 for offset and flicker
xinput_n mirror inn tail vss sg13_lv_nmos w=60u l=8u ng=12 $ 1.5 x the width with the tail, so the same density

* load the pair
* Keep the load at gm/ID 12.5 rather than lower, because its VSG of 0.53 V at ss and -20 C is all that
* leaves the pair 0.15 V of drain-source voltage with the inputs at 0.69 V and vdd at 1.08 V.
xload_n mirror mirror vdd vdd sg13_lv_pmos w=24u l=8u ng=3 $ gm/ID 12.5 at L 8u, tt table, 1.5 x the width with the tail
xload_p first mirror vdd vdd sg13_lv_pmos w=24u l=8u ng=3

* drive out
* The driver has the load's W/L and current, so first sits at the mirror voltage at every corner and
* the pair's poor output resistance adds no systematic offset.
xdrive out first vdd vdd sg13_lv_pmos w=8u l=4u ng=1 $ gm/ID 12.3 at L 4u, tt table, small gate on first
xsink out sink_gate vss vss sg13_lv_nmos w=8u l=8u ng=1 $ one bias unit, 1 x ibn, saturated down to out 0.30 V

* filter the sink bias
* Filter the sink's gate, because the core's M4 sets ibn from out and an unfiltered copy gives out a negative
* conductance near gm4. The corner is 26 to 40 kHz over the corners and crossings, only 4.8 to 7.7 times
* below the loop's crossover (least at ff, 1.32 V, 85 C with bcs passives). An 11 pF capacitor that reaches
* ten times stopped the idle run at tt with 'timestep too small' at the start-up's kick edge.
xfilter_r ibn sink_gate vss rppd w=0.5u l=1923u $ about 0.98 Mohm
xfilter_c sink_gate vss cap_cmim w=58u l=58u $ about 5 pF

* compensate
* The nulling resistor is 90 kohm, not 64, because the 16 / 8 um mirror units doubled the gate
* capacitance on vg and pulled the second pole down. At 64 kohm the margin at fast_low was 59 degrees.
xnull first miller vss rppd w=0.5u l=173u $ about 90 kohm, zero near the second pole gm6 / C_out
xmiller miller out cap_cmim w=82u l=82u $ about 10 pF, unity gain near 0.6 MHz at tt

.ends vitane_opamp
