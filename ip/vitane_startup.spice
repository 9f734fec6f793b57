* Vitane start-up

.subckt vitane_startup vdd_startup vss_startup vg vref va va_tap

* core current sense, tail of the ratio comparator
* 0.15 / 180 um in all, 1/1200 of an 8 / 8 um core unit in W/L and without the unit's 150 mV of
* degeneration, so it carries a few nA at lock and nothing at zero current.
* Keep the channel split into eight segments. A single 180 um channel in the quasi-static model
* throws its gate charge onto the tail when vg steps, which drove the tail to -2 V in transient.
xsense_1 sense_1 vg vdd_startup vdd_startup sg13_lv_pmos w=0.15u l=22.5u
xsense_2 sense_2 vg sense_1 vdd_startup sg13_lv_pmos w=0.15u l=22.5u
xsense_3 sense_3 vg sense_2 vdd_startup sg13_lv_pmos w=0.15u l=22.5u
xsense_4 sense_4 vg sense_3 vdd_startup sg13_lv_pmos w=0.15u l=22.5u
xsense_5 sense_5 vg sense_4 vdd_startup sg13_lv_pmos w=0.15u l=22.5u
xsense_6 sense_6 vg sense_5 vdd_startup sg13_lv_pmos w=0.15u l=22.5u
xsense_7 sense_7 vg sense_6 vdd_startup sg13_lv_pmos w=0.15u l=22.5u
xsense_8 tail vg sense_7 vdd_startup sg13_lv_pmos w=0.15u l=22.5u
* about 100 fF to the rail, holds the tail through edges of vg
xtail_cap tail vdd_startup cap_cmim w=8u l=8u

* ratio comparator, vref against va_tap
* Units of 1 / 2 um run at gm/ID 31 (L 2u, tt table). Three vref units against one va_tap unit
* make equal inputs, as in the zero-current state, count as a kick.
xtap tap_side va_tap tail vdd_startup sg13_lv_pmos w=1u l=2u
xref_1 detect vref tail vdd_startup sg13_lv_pmos w=1u l=2u
xref_2 detect vref tail vdd_startup sg13_lv_pmos w=1u l=2u
xref_3 detect vref tail vdd_startup sg13_lv_pmos w=1u l=2u

* mirror load with switched hold units
* Units of 1 / 1 um at gm/ID 31 (L 1u, tt table). Two diode units against one output unit set the
* release, and the two hold units, on once released, set the re-arm. detect sits at vss at lock,
* so the output unit has no drain voltage to leak through.
xdiode_1 tap_side tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xdiode_2 tap_side tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xout detect tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xhold_1 detect release hold_1 vss_startup sg13_lv_nmos w=0.3u l=0.13u
xhold_2 detect release hold_2 vss_startup sg13_lv_nmos w=0.3u l=0.13u
xhold_mirror_1 hold_1 tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xhold_mirror_2 hold_2 tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u

* gain stage to ready
* Load of 0.15 / 60 um in four segments, three times the sense W/L, so ready is pulled up by a
* copy of the core current whenever the core runs.
xgain_load_1 gain_load_1 vg vdd_startup vdd_startup sg13_lv_pmos w=0.15u l=15u
xgain_load_2 gain_load_2 vg gain_load_1 vdd_startup sg13_lv_pmos w=0.15u l=15u
xgain_load_3 gain_load_3 vg gain_load_2 vdd_startup sg13_lv_pmos w=0.15u l=15u
xgain_load_4 ready vg gain_load_3 vdd_startup sg13_lv_pmos w=0.15u l=15u
* 1 / 0.13 um. The short channel's halo keeps its leakage with detect at vss to about 1.7 nA at
* ff, 85 C, against 12 nA for a 1 / 1 um device, and W/L 7.7 lets a detect of 0.4 V beat the load.
xgain ready detect vss_startup vss_startup sg13_lv_nmos w=1u l=0.13u

* zero-current detector
* Its gate is on vg and its source on vref, so it pulls ready low in strong inversion while vg sits
* well above a vref near zero. Keep it at 0.15 / 0.13 um. The short channel's halo raises its
* threshold to about 0.40 V with vref under it at ff, 85 C, so it stays off at lock.
* The 0.15 / 16 um device above it limits the pull-down to 30 to 200 nA.
xzero_limit ready vg zero_mid vss_startup sg13_lv_nmos w=0.15u l=16u
xzero zero_mid vg vref vss_startup sg13_lv_nmos w=0.15u l=0.13u

* Schmitt trigger, inverting, ready to kick_gate
* PMOS at L 1u and NMOS at 0.3 / 0.13 um for the least leakage with their inputs at a rail.
xschmitt_p_top schmitt_p ready vdd_startup vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_p_bottom kick_gate ready schmitt_p vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_p_feedback vss_startup kick_gate schmitt_p vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_n_top kick_gate ready schmitt_n vss_startup sg13_lv_nmos w=0.3u l=0.13u
xschmitt_n_bottom schmitt_n ready vss_startup vss_startup sg13_lv_nmos w=0.3u l=0.13u
xschmitt_n_feedback vdd_startup kick_gate schmitt_n vss_startup sg13_lv_nmos w=0.15u l=16u

* release inverter
xrelease_p release kick_gate vdd_startup vdd_startup sg13_lv_pmos w=0.3u l=1u
xrelease_n release kick_gate vss_startup vss_startup sg13_lv_nmos w=0.3u l=0.13u

* kick, a current into va
* A switch at the rail, then 0.15 / 24 um in four segments with their gates on vss_startup, 170 nA
* at ss, -20 C to 380 nA at ff, -20 C. The segments' gates never move, so their channels stay
* joined to va when the switch opens and no inner node is left to float. With the diodes off the
* current puts tens of mV across the op-amp's inputs, so the op-amp itself lowers vg. Near lock it
* moves va by a few mV, so the release is a small step.
xinject_switch inject_top release vdd_startup vdd_startup sg13_lv_pmos w=0.3u l=0.13u
xinject_1 inject_1 vss_startup inject_top vdd_startup sg13_lv_pmos w=0.15u l=6u
xinject_2 inject_2 vss_startup inject_1 vdd_startup sg13_lv_pmos w=0.15u l=6u
xinject_3 inject_3 vss_startup inject_2 vdd_startup sg13_lv_pmos w=0.15u l=6u
xinject_4 va vss_startup inject_3 vdd_startup sg13_lv_pmos w=0.15u l=6u

* kick, a pull-down on vg at zero current
* The same detection as xzero, from vg into vref, so it pulls only while vg sits a threshold above
* vref and fades before lock. 0.15 / 16 um above it limits it to 1.1 to 2.0 uA, well under the
* 8 to 33 uA that the op-amp's output sources.
xpull_limit vg kick_gate pull_mid vss_startup sg13_lv_nmos w=0.15u l=4u
xpull_zero pull_mid vg vref vss_startup sg13_lv_nmos w=1u l=4u

* regeneration charge
xcap_kick_gate vss_startup kick_gate vss_startup vss_startup sg13_lv_nmos w=2u l=2u
xcap_schmitt_p vdd_startup schmitt_p vdd_startup vdd_startup sg13_lv_pmos w=1u l=1u
xcap_schmitt_n vss_startup schmitt_n vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_zero_mid vss_startup zero_mid vss_startup vss_startup sg13_lv_nmos w=1u l=1u

.ends vitane_startup
