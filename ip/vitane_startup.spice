* Vitane start-up

.subckt vitane_startup vdd_startup vss_startup vg vref va va_tap

* core current sense, tail of the ratio comparator
* 0.15 / 180 um in all, 1/600 of a 4 / 8 um core unit in W/L. It lacks the unit's 75 mV of
* degeneration, so it carries about 4 nA at typical, 1/375 of the unit, at the unit's current
* density (gm/ID near 8, as the unit at L 8u in the tt table).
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
* about 100 fF, holds the tail through kick edges
xtail_cap tail vdd_startup cap_cmim w=8u l=8u

* ratio comparator, vref against va_tap
* Units of 1 / 2 um run at gm/ID 31 (L 2u, tt table). Three vref units against one va_tap unit
* make equal inputs, as in the zero-current state, count as a kick.
xtap tap_side va_tap tail vdd_startup sg13_lv_pmos w=1u l=2u
xref_1 detect vref tail vdd_startup sg13_lv_pmos w=1u l=2u
xref_2 detect vref tail vdd_startup sg13_lv_pmos w=1u l=2u
xref_3 detect vref tail vdd_startup sg13_lv_pmos w=1u l=2u

* mirror load with switched hold units
* Units of 1 / 1 um at gm/ID 31 (L 1u, tt table). Two diode units against one output unit
* release only once vref exceeds va_tap by nVT ln 6, about 60 mV. Once released, the two hold
* units raise the ratio to 1.5 and the kick returns only below nVT ln 2, about 24 mV.
xdiode_1 tap_side tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xdiode_2 tap_side tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xout detect tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xhold_1 detect release hold_1 vss_startup sg13_lv_nmos w=0.3u l=0.13u
xhold_2 detect release hold_2 vss_startup sg13_lv_nmos w=0.3u l=0.13u
xhold_mirror_1 hold_1 tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xhold_mirror_2 hold_2 tap_side vss_startup vss_startup sg13_lv_nmos w=1u l=1u
* Give detect and the hold units about 15 fF each. They sit in the loop that closes through the
* release, and with junctions alone that loop's regeneration had almost no charge to carry it.
xdetect_cap detect vss_startup cap_cmim w=3u l=3u
xhold_1_cap hold_1 vss_startup cap_cmim w=3u l=3u
xhold_2_cap hold_2 vss_startup cap_cmim w=3u l=3u

* gain stage to ready
* Load of 0.15 / 60 um in four segments, three times the sense W/L, carries only leakage at lock.
* Gate the release on the rail. The pull-up of ready only conducts once vdd_startup clears va by a
* PMOS threshold, so the kick holds through the low part of a slow ramp where the op-amp has no
* headroom.
xrail rail va vdd_startup vdd_startup sg13_lv_pmos w=2u l=0.5u
xgain_load_1 gain_load_1 vg rail vdd_startup sg13_lv_pmos w=0.15u l=15u
xgain_load_2 gain_load_2 vg gain_load_1 vdd_startup sg13_lv_pmos w=0.15u l=15u
xgain_load_3 gain_load_3 vg gain_load_2 vdd_startup sg13_lv_pmos w=0.15u l=15u
xgain_load_4 ready vg gain_load_3 vdd_startup sg13_lv_pmos w=0.15u l=15u
* stacked 0.3 / 0.13 um, the lowest off leakage of the kit's NMOS
xgain_top ready detect gain_mid vss_startup sg13_lv_nmos w=0.3u l=0.13u
xgain_bottom gain_mid detect vss_startup vss_startup sg13_lv_nmos w=0.3u l=0.13u
xgain_mid_cap gain_mid vss_startup cap_cmim w=3u l=3u
* Hold ready low in the zero-current state with a device that needs no leakage to work. Its gate
* is on vg and its source on vref, so it conducts in strong inversion while vg sits well above a
* vref near zero. Keep it at 0.15 / 0.13 um. The short channel's halo raises its threshold to about
* 0.40 V with vref under it at ff, 85 C, against 0.16 V at L 8u, so it stays well off at lock,
* where vg - vref reaches +0.07 V at 1.32 V. The 0.15 / 16 um device above it limits the pull-down
* to 30 to 200 nA with vg 0.5 V above vref, so the dip of vref just after a release does not kick
* again at once.
xzero_limit ready vg zero_mid vss_startup sg13_lv_nmos w=0.15u l=16u
xzero zero_mid vg vref vss_startup sg13_lv_nmos w=0.15u l=0.13u
xready_cap ready vss_startup cap_cmim w=4u l=4u

* Schmitt trigger, inverting, ready to kick_gate
* PMOS at L 1u and NMOS at 0.3 / 0.13 um for the least leakage with their inputs at a rail.
xschmitt_p_top schmitt_p ready vdd_startup vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_p_bottom kick_gate ready schmitt_p vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_p_feedback vss_startup kick_gate schmitt_p vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_n_top kick_gate ready schmitt_n vss_startup sg13_lv_nmos w=0.3u l=0.13u
xschmitt_n_bottom schmitt_n ready vss_startup vss_startup sg13_lv_nmos w=0.3u l=0.13u
xschmitt_n_feedback vdd_startup kick_gate schmitt_n vss_startup sg13_lv_nmos w=0.3u l=0.13u
* Give the trigger's inner nodes about 15 fF each, so that its regeneration is carried by
* charge and not by junctions alone.
xschmitt_p_cap schmitt_p vdd_startup cap_cmim w=3u l=3u
xschmitt_n_cap schmitt_n vss_startup cap_cmim w=3u l=3u
* about 220 fF, linear, so that the trigger's edge is set by its own devices
xkick_cap kick_gate vss_startup cap_cmim w=12u l=12u

* release inverter
xrelease_p release kick_gate vdd_startup vdd_startup sg13_lv_pmos w=0.3u l=1u
xrelease_n_top release kick_gate release_mid vss_startup sg13_lv_nmos w=0.3u l=0.13u
xrelease_n_bottom release_mid kick_gate vss_startup vss_startup sg13_lv_nmos w=0.3u l=0.13u
xrelease_mid_cap release_mid vss_startup cap_cmim w=3u l=3u
* about 15 fF, holds release against the hold units' gate coupling
xrelease_cap release vss_startup cap_cmim w=3u l=3u

* soft kick gate, release inverted through current-limited devices
* The limiters' gates sit on core nets, not on the rails, so that no limiter gate tunnels at lock.
* On vref, the pull-up limiter is fully on in the zero-current state, where the kick is needed.
* On va_tap, the pull-down limiter sinks about 0.2 uA once the core runs, so kick_soft takes
* one to a few microseconds to fall and the kick lets go slowly enough for the op-amp to follow.
* A kick that let go within nanoseconds threw vg up through the op-amp's Miller
* capacitor, the core fell back towards zero current and the start-up kicked again.
xsoft_p_limit soft_p vref vdd_startup vdd_startup sg13_lv_pmos w=0.15u l=10u
xsoft_p kick_soft release soft_p vdd_startup sg13_lv_pmos w=0.3u l=1u
xsoft_n kick_soft release soft_n vss_startup sg13_lv_nmos w=0.3u l=0.13u
xsoft_n_limit soft_n va_tap vss_startup vss_startup sg13_lv_nmos w=0.15u l=4u
* about 0.6 pF
xsoft_cap kick_soft vss_startup cap_cmim w=20u l=20u

* kick
* The long 0.15 / 8 um device sets the kick at about 2 uA with its gate at the rail, about a
* twentieth of what the op-amp's 8 / 4 um output PMOS can source. In the zero-current state the
* op-amp has no tail current and its output PMOS is off, so the kick only has to beat leakage
* there. Once the op-amp has headroom it keeps vg against the kick, so vref is not dragged towards
* the rail while the kick is on.
* The short 0.15 / 0.13 um device below it holds the off leakage into vg down, because the
* halo of the short channel gives it the higher threshold.
xkick_limit vg kick_soft kick_mid vss_startup sg13_lv_nmos w=0.15u l=8u
xkick kick_mid kick_soft vss_startup vss_startup sg13_lv_nmos w=0.15u l=0.13u

.ends vitane_startup
