* Vitane start-up

.subckt vitane_startup vdd_startup vss_startup vg vref va va_tap

* core current sense, tail of the ratio comparator
* 0.15 / 180 um in all, 1/1200 of an 8 / 8 um core unit in W/L and without the unit's 150 mV of
* degeneration, so it carries a few nA at lock and nothing at zero current. The tail has no
* capacitor. A 100 fF one took most of the sense current while vg moved, and the starved pair let
* detect fall during the kick.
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

* ratio comparator, vref against va_tap
* Units of 1 / 2 um run at gm/ID 31 (L 2u, tt table). Three vref units against one va_tap unit
* make equal inputs, as in the zero-current state, count as a kick.
xtap tap_side va_tap tail vdd_startup sg13_lv_pmos w=1u l=2u
xref_1 detect vref tail vdd_startup sg13_lv_pmos w=1u l=2u
xref_2 detect vref tail vdd_startup sg13_lv_pmos w=1u l=2u
xref_3 detect vref tail vdd_startup sg13_lv_pmos w=1u l=2u

* mirror load with switched hold units
* Units of 1 / 1 um at gm/ID 31 (L 1u, tt table). Two diode units against one output unit set the
* release, and the two hold units, on once released, set the re-arm. Over 40 mismatch samples the
* comparator bench reads release at vref - va_tap = 56.1 +- 6.6 mV and re-arm at 1.4 +- 4.4 mV at
* slow_cold, -20 C (33 finished), and release at 150 to 160 mV at ff, -20 C (7 let go).
* The 40-seed 10 ms start-up's release floor, 30.6 mV at the least, stays 6.7 sigma above re-arm.
* detect sits at vss at lock, so the output unit, whose off current is 12 nA at ff, 85 C, has no
* drain voltage to leak through.
xdiode_1 tap_side tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xdiode_2 tap_side tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xout detect tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
* switches at 0.3 / 0.13 um, the least gate area that the release edge has to move
xhold_1 detect release hold_1 vss_startup sg13_lv_nmos w=0.3u l=0.13u
xhold_2 detect release hold_2 vss_startup sg13_lv_nmos w=0.3u l=0.13u
xhold_mirror_1 hold_1 tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xhold_mirror_2 hold_2 tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u

* gain stage to ready
* Load of 0.15 / 60 um in four segments, three times the sense W/L and straight from the rail,
* so ready is pulled up by a copy of the core current whenever the core runs.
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

* kick hold
* While the kick is on, a 0.15 / 16 um NMOS from ready into vref with its gate on vg holds ready
* low until vg comes within about 0.2 V of vref. Its long channel has no halo, so it takes over
* where xzero lets go, with vref near 0.25 V, and hands over to the comparator once the core
* carries enough current for the sense copy to beat the NMOS leakage on detect. Without it the
* release came at vref - va_tap = -46 mV at slow_cold, 85 C. At 1 / 4 um it pulled vref down to
* 0.12 V through ready while ready sat below vref, so it is narrow and long. At lock its switch
* is off, and its gate sits within 0.1 V of its source.
xkick_hold_switch ready kick_gate kick_hold vss_startup sg13_lv_nmos w=0.3u l=0.13u
xkick_hold kick_hold vg vref vss_startup sg13_lv_nmos w=0.15u l=16u

* Schmitt trigger, inverting, ready to kick_gate
* PMOS at L 1u and NMOS at 0.3 / 0.13 um for the least leakage with their inputs at a rail.
xschmitt_p_top schmitt_p ready vdd_startup vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_p_bottom kick_gate ready schmitt_p vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_p_feedback vss_startup kick_gate schmitt_p vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_n_top kick_gate ready schmitt_n vss_startup sg13_lv_nmos w=0.3u l=0.13u
xschmitt_n_bottom schmitt_n ready vss_startup vss_startup sg13_lv_nmos w=0.3u l=0.13u
* 0.15 / 16 um limits the current through the trigger as ready rises to about 1 uA. At
* 0.3 / 0.13 um it drew 10 uA there and ngspice stopped at the edge at slow_cold. One device,
* not a stack, so that no inner node is left to float when kick_gate falls.
xschmitt_n_feedback vdd_startup kick_gate schmitt_n vss_startup sg13_lv_nmos w=0.15u l=16u

* release inverter
* single devices, so that no inner node floats at the edge, with the trigger's unit sizes
xrelease_p release kick_gate vdd_startup vdd_startup sg13_lv_pmos w=0.3u l=1u
xrelease_n release kick_gate vss_startup vss_startup sg13_lv_nmos w=0.3u l=0.13u

* kick, a current into va
* One 0.15 / 24 um PMOS with its gate on release, 170 nA at ss, -20 C to 380 nA at ff, -20 C. With
* the diodes off the current puts tens of mV across the op-amp's inputs, so the op-amp itself
* lowers vg. Near lock it moves vref by about 15 mV, so the release is a small step. One device,
* with its channel charge going to the rail and to va, because the inner nodes of a segmented
* chain floated once it was off and were thrown 0.69 V above the rail at release and to -1.87 V
* on the rail's return from a dip.
xinject va release vdd_startup vdd_startup sg13_lv_pmos w=0.15u l=24u

* kick, a pull-down on vg at zero current
* 1 / 4 um from vg into vref, the same detection as xzero, so it pulls only while vg sits a
* threshold above vref, where the op-amp has too little tail current to move vg, and it has faded
* before lock. Its long channel has no halo, so it conducts down to vg - vref of about 0.3 V.
* 0.15 / 4 um above it limits it to 4 to 8 uA at zero current, where the op-amp is not biased.
xpull_limit vg kick_gate pull_mid vss_startup sg13_lv_nmos w=0.15u l=4u
xpull_zero pull_mid vg vref vss_startup sg13_lv_nmos w=1u l=4u

* regeneration charge
* About 35 fF of NMOS gate on kick_gate and 10 fF on each inner node of the trigger, so that the
* trigger's edge is carried by charge. zero_mid gets 10 fF so that vg's fall after the kick does not
* couple it below vss. Each gate sits at vss at lock or, on zero_mid and schmitt_p, near 0.4 V.
* All of them go to vss_startup. schmitt_p's, taken to vdd_startup, carried a dip of the rail onto
* it and threw it to -0.75 V.
xcap_kick_gate vss_startup kick_gate vss_startup vss_startup sg13_lv_nmos w=2u l=2u
* About 35 fF of PMOS gate from ready to the rail, so that the trigger's input is not a node of a
* few fF inside the trigger's own feedback. Without it ngspice stopped at the release's edge at
* tt, -20 C on the 10 us ramp. A PMOS, so that its gate sits at its body's rail at lock.
xcap_ready vdd_startup ready vdd_startup vdd_startup sg13_lv_pmos w=2u l=2u
xcap_schmitt_p vss_startup schmitt_p vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_schmitt_n vss_startup schmitt_n vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_zero_mid vss_startup zero_mid vss_startup vss_startup sg13_lv_nmos w=1u l=1u
* About 10 fF of NMOS gate on kick_hold, which floats between two off devices once the switch opens
* on a rail too low for the loop, where vg sits far below vref. With only the two devices' junctions
* and overlaps on it, ngspice stopped with 'timestep too small' as kick_gate began to fall, at
* slow_cold, -20 C, code 00000 on the 10 ms ramp, and in a copy that went on, the falling kick_gate
* threw it from 0.45 to 0.16 V through the switch.
xcap_kick_hold vss_startup kick_hold vss_startup vss_startup sg13_lv_nmos w=1u l=1u
* About 10 fF of NMOS gate on pull_mid, which floats between the pull-down's two off devices at
* lock. With only their junctions on it, ngspice stopped with 'timestep too small' in the comparator
* bench at slow_cold, -20 C, as kick_gate turned the limiter on at the re-arm (sample 1) and off at
* the release (sample 2), and a shunt of 1 pS on every node ended the stop.
xcap_pull_mid vss_startup pull_mid vss_startup vss_startup sg13_lv_nmos w=1u l=1u
* About 10 fF of NMOS gate on detect and on each hold unit's middle. They sit inside the
* hysteresis loop, release to the hold switches to detect to ready to the trigger, where they had
* a few fF and under 1 fF. With them the 10 ms ramp at slow_cold, -20 C went through at mismatch
* samples 5 and 8 and at fast_hot, -20 C, code 00000, which had stopped with 'timestep too
* small', and the comparator bench's re-arm went through at samples 4 and 6. They move the release
* threshold from about 49 to 57 mV at slow_cold, -20 C.
xcap_detect vss_startup detect vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_hold_1 vss_startup hold_1 vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_hold_2 vss_startup hold_2 vss_startup vss_startup sg13_lv_nmos w=1u l=1u

.ends vitane_startup
