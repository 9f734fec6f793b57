* Vitane start-up

.subckt vitane_startup vdd_startup vss_startup vg vref va va_tap

* core current sense, tail of the ratio comparator
* 0.15 / 180 um in all, 1/1200 of an 8 / 8 um core unit in W/L and without the unit's 150 mV of
* degeneration, so it carries a few nA. The whole start-up draws about 6 nA at tt after lock.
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

* gain stage to ready
* Load of 0.15 / 60 um in four segments, three times the sense W/L, carries only leakage at lock.
* Gate the release on the rail. The pull-up of ready only conducts once vdd_startup clears va by a
* PMOS threshold, so the kick holds through the low part of a slow ramp where the op-amp has no headroom.
xrail rail va vdd_startup vdd_startup sg13_lv_pmos w=2u l=0.5u
xgain_load_1 gain_load_1 vg rail vdd_startup sg13_lv_pmos w=0.15u l=15u
xgain_load_2 gain_load_2 vg gain_load_1 vdd_startup sg13_lv_pmos w=0.15u l=15u
xgain_load_3 gain_load_3 vg gain_load_2 vdd_startup sg13_lv_pmos w=0.15u l=15u
xgain_load_4 ready vg gain_load_3 vdd_startup sg13_lv_pmos w=0.15u l=15u
* stacked 0.3 / 0.13 um, the lowest off leakage of the kit's NMOS
xgain_top ready detect gain_mid vss_startup sg13_lv_nmos w=0.3u l=0.13u
xgain_bottom gain_mid detect vss_startup vss_startup sg13_lv_nmos w=0.3u l=0.13u
* Hold ready low in the zero-current state with a device that needs no leakage to work. Its gate
* is on vg and its source on vref, so it conducts while vg sits well above a vref near zero.
* Keep it at 0.15 / 0.13 um. The short channel's halo raises its threshold to about 0.40 V with
* vref under it at ff, 85 C, against 0.16 V at L 8u, so it stays off at lock, where vg - vref
* reaches +0.07 V at 1.32 V. The 0.15 / 16 um device above it limits the pull-down to 30 to
* 200 nA with vg 0.5 V above vref, so the dip of vref just after a release does not kick again.
xzero_limit ready vg zero_mid vss_startup sg13_lv_nmos w=0.15u l=16u
xzero zero_mid vg vref vss_startup sg13_lv_nmos w=0.15u l=0.13u
* About 240 fF of NMOS gate with its channel on release. While the kick is on, release is low, and
* the gate's charge and its tunnelling current, 0.2 to 2 nA with ready at 0.5 to 0.8 V at ff, -20 C,
* hold ready against xrail's leakage. With a cap_cmim here, 4 / 4 or 13 / 13 um, ready rose at ff,
* -20 C, the kick let go at a 0.62 V rail where the loop cannot hold, and ngspice stopped at the kick
* that followed. At lock release sits at the rail with ready, so the gate has no voltage across it.
xready_cap release ready release vss_startup sg13_lv_nmos w=4u l=4u

* Schmitt trigger, inverting, ready to kick_gate
* PMOS at L 1u and NMOS at 0.3 / 0.13 um for the least leakage with their inputs at a rail.
xschmitt_p_top schmitt_p ready vdd_startup vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_p_bottom kick_gate ready schmitt_p vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_p_feedback vss_startup kick_gate schmitt_p vdd_startup sg13_lv_pmos w=0.3u l=1u
xschmitt_n_top kick_gate ready schmitt_n vss_startup sg13_lv_nmos w=0.3u l=0.13u
xschmitt_n_bottom schmitt_n ready slow vss_startup sg13_lv_nmos w=0.3u l=0.13u
xschmitt_n_feedback vdd_startup kick_gate schmitt_n vss_startup sg13_lv_nmos w=0.3u l=0.13u

* soft release
* The limiter's gate sits on va_tap, not on a rail, so that its current holds over the corners
* and its gate does not tunnel at lock. It sinks 14 to 50 nA from about 1 pF, so the kick lets go
* at 0.015 to 0.05 V/us and the op-amp's output stage, wound up against the kick, unwinds while
* the kick still holds part of vg. At 0.15 / 4 um (about 250 nA into 240 fF) the release threw vg
* 0.15 V past lock, the core fell back, and the start-up kicked again.
xschmitt_n_limit slow va_tap vss_startup vss_startup sg13_lv_nmos w=0.15u l=40u
* About 1 pF of NMOS gate. A cap_cmim here stopped the operating point at ss, 85 C and zero
* rail from converging.
xkick_cap vss_startup kick_gate vss_startup vss_startup sg13_lv_nmos w=8u l=8u

* release inverter
xrelease_p release kick_gate vdd_startup vdd_startup sg13_lv_pmos w=0.3u l=1u
xrelease_n_top release kick_gate release_mid vss_startup sg13_lv_nmos w=0.3u l=0.13u
xrelease_n_bottom release_mid kick_gate vss_startup vss_startup sg13_lv_nmos w=0.3u l=0.13u

* kick
* Two 4 / 0.13 um in series, as in the first cut, hold vg against the op-amp's 8 / 4 um
* output PMOS in the false state with the diodes off, where the op-amp is biased. A 2 uA kick left
* that state stable at slow_cold, and a stack of W/L near 1 let the op-amp win at fast_hot, where
* the block cycled between kick and release. With bare trigger nodes this stack stopped ngspice at
* its edge at tt, 85 C, which the gate capacitance below ended.
* While the kick is on, vref follows the rail, up to about 0.8 V at fast_hot on the 10 us ramp.
xkick_top vg kick_gate kick_mid vss_startup sg13_lv_nmos w=4u l=0.13u
xkick_bottom kick_mid kick_gate vss_startup vss_startup sg13_lv_nmos w=4u l=0.13u

* regeneration charge
* Give each node inside the trigger, the release and the comparator's hold loop about 10 fF of
* MOS gate, so that their regeneration is carried by charge and not by junctions alone. Without
* it ngspice stopped at the release's edge at tt, 85 C. cap_cmim here kept the operating point at
* ss from converging. Each gate sits at the potential of its body's rail at lock, so none tunnels.
xcap_schmitt_p vdd_startup schmitt_p vdd_startup vdd_startup sg13_lv_pmos w=1u l=1u
xcap_release vdd_startup release vdd_startup vdd_startup sg13_lv_pmos w=1u l=1u
xcap_schmitt_n vss_startup schmitt_n vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_slow vss_startup slow vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_release_mid vss_startup release_mid vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_detect vss_startup detect vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_hold_1 vss_startup hold_1 vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_hold_2 vss_startup hold_2 vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_gain_mid vss_startup gain_mid vss_startup vss_startup sg13_lv_nmos w=1u l=1u
xcap_kick_mid vss_startup kick_mid vss_startup vss_startup sg13_lv_nmos w=1u l=1u

.ends vitane_startup
