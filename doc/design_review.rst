Design review
=============

The plan was reviewed before design by readers who had only the requirements and the plan. Each
finding below gives the failing case they worked through, its severity, the fix taken into the design,
and the test or run that covers it. A case marked "later" names the part that will carry it once that
part is built, and that part stands in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow_cold, -20 C, with a 10 ms ramp, a kick that releases at half the nominal current
       leaves the diodes nearly off. The op-amp then sees about 0.3 mV, a 1 mV offset turns the
       core back off, and the block cycles near 0.3 V.
     - serious
     - The start-up releases only once the diodes conduct, judged by the ratio of vref to a tap at
       0.7 of va (case 1 of the second review), and only once the rail clears va by a PMOS
       threshold. Switched hold units re-arm it only when the ratio falls well below the threshold.
     - rows settle_ramp_10us and settle_ramp_10ms at -20 and 85 C, every corner. The 40-seed run of
       the 10 ms slow_cold start-up is later.
   * - 2
     - A reference that never starts, or parks at 0.30 V, reads as settled, because a static trace
       lies within 1 % of itself. Noise and PSRR also pass at zero current.
     - serious
     - The settling time is the whole span unless the final vref lies within 0.582 to 0.618 V. The
       noise, drift, PSRR and loop benches stop with an error outside that window.
     - tests/test_measure.py (traces held at 0 V and 0.30 V give the span, a known exponential
       gives its time, garbled traces fail), and the window checks in each deck
   * - 3
     - The op-amp noise gain was taken as kR3/R1, while it is kR3/(Zb - Za), and the noise of M2 sees
       1.6 kR3. Thermal noise alone came to 370 to 435 nV/rtHz.
     - serious
     - Input pair in weak inversion over a low gm/ID load, degenerated PMOS array at gm/ID of 8 or
       less, branch current 3.2 uA.
     - row noise_10k at every corner
   * - 4
     - M4 sets ibn, which the second-stage sink copies, so vg sees a negative conductance of gm4 and
       the second pole falls or the stage latches.
     - serious
     - The second-stage sink's bias is filtered by 0.98 Mohm of rppd and 5 pF of cap_cmim, about
       30 kHz. The Tian probe sits between the op-amp output and every gate on vg.
     - row loop_phase_margin at every corner
   * - 5
     - The kit gives each npn13G2 instance its own 10 % area draw, so a single Q1 gives 12.9 mV of
       vref sigma alone.
     - serious
     - Q1 is 16 instances and Q2 is 128.
     - row vref_sigma (40 seeds). The 200-sample run is later.
   * - 6
     - The offset gain is 5.3 to 6, not 4.2, and the mirror error is d3 + 0.58 d1 - 1.58 d2, which
       brings the total near 7.7 mV.
     - serious
     - Op-amp offset sigma of 0.5 mV or less, degenerated PMOS array, 5.5 mV budget.
     - row vref_sigma
   * - 7
     - M1 and M2 see vdd - VBE while M3 sees vdd - vref. At an Early voltage of 20 V the ratio moves
       0.7 % over temperature, about 71 ppm/C.
     - serious
     - Long, degenerated PMOS array, R2/R1 set from the transistor drift run, and a model that
       carries the mirror ratio against its drain voltages.
     - row drift now, row model_agreement later
   * - 8
     - M5 inside the core fed the start-up through a signal pin, so the start-up's supply read about
       2 nA whatever it drew.
     - moderate
     - M5 is a long device inside the start-up, which has its own rails.
     - rows startup_draw and startup_inject. The fault with M5 oversized is later.
   * - 9
     - No rppd/rsil pair reaches zero drift, the plan said, although a short rppd unit drifts
       -66 ppm/K through its heads.
     - moderate
     - Every resistor is a string of short rppd units with a few percent of rsil in series.
     - benches/resistor_drift.sp prints each pair's drift
   * - 10
     - The trim range was written the wrong way round, and the switch drift was bounded per switch.
     - minor
     - +48 mV at 00000 to -45 mV at 11111, and the sum of on-resistances at 11111 below 10 % of
       an LSB segment.
     - the 32-code trim sweep, recorded in records/trim_summary.csv (``make trim-sweep``), where the slow_cold run stops in its start-up

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The release threshold needs about 10 % accuracy, but the start-up has no current reference.
       M5 gives 5 to 11 nA, a long MOS varies 1.7 times with the rail alone, and with the wrong
       crossing the kick can release with the diodes off.
     - serious
     - The start-up compares vref with va_tap, a tap at 0.7 of va on R2A. With the diodes off vref
       is 0.57 va, locked it is at least 0.87 va, so the decision needs no current reference. M5
       stays for the zero-current state.
     - rows settle_ramp_10us and settle_ramp_10ms at every corner and both temperature ends
   * - 2
     - A phase margin printed as a magnitude lets a loop at -50 degrees pass a 45 degree row.
     - serious
     - The loop bench prints the phase margin with its sign, the worst over every unity crossing,
       and -180 for positive feedback or no crossing. PSRR is printed with its sign too.
     - tests/test_measure.py (a three-pole loop must give a negative margin)
   * - 3
     - The noise, drift and PSRR rows must hold on the extracted core, but the only configuration
       judges schematics.
     - serious
     - The drawn core gets a configuration of kind analog that holds these rows on the extracted
       netlist, with DRC and LVS.
     - signoff/vitane_core.toml (DRC, LVS, extraction, mirror_ratio), and the core's layout key
       in signoff/vitane.toml, so that every row there is judged on the extracted core

Review of the first cut
-----------------------

The first whole circuit was read block by block, its failing start-up waveforms node by node and its
noise at fast_hot device by device, and three short runs were made from the specification and the
plan alone. The fixes below are in the design as it stands, and two of the findings stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The start-up's release is a knife edge. At slow_cold, -20 C, on the 10 ms ramp, ngspice
       stopped at 8.31 ms (rail 0.90 V) as ready crept through the Schmitt trigger's threshold and
       the kick began to let go of vg. The same stop ended 8 of 40 mismatch samples. The 1 mA kick
       held vref at the rail, up to 1.15 V for 8.9 us at fast_hot.
     - serious
     - The kick stays two 4 / 0.13 um, and its release is soft. Its limiter, 0.15 / 40 um into
       about 1 pF, lets vg go at 0.015 to 0.05 V/us, so the wound-up op-amp no longer throws vg past
       lock. ready carries a 4 / 4 um NMOS gate with its channel on release, whose gate current holds
       the release until about a 0.8 V rail at ff, -20 C, where the loop holds without kicking again.
       The trigger's, the release's and the hold loop's inner nodes keep their 10 fF of MOS gate.
       The design notes (Start-up) list the attempts.
     - rows settle_ramp_10ms (6 of 6 runs) and vref_sigma (40 of 40 samples), the recorded 40-seed
       10 ms start-up at slow_cold (``make startup-seeds``) and the recorded rail dips
       (``make dips``)
   * - 12
     - xzero (gate vg, source vref) was not off at lock. At fast_hot its VGS was +0.074 V against a
       0.158 V threshold and it carried 1.3 nA into vref. At ff, 1.32 V, 85 C with wcs passives PSRR
       at 1 kHz was 39.65 dB.
     - serious
     - The detector is 0.15 / 0.13 um under a 0.15 / 16 um limiter. The short channel's halo raises
       its threshold to 0.40 V at fast_hot, so it sits at least 0.3 V below threshold at lock.
     - row psrr_1k at every corner, and at the ff_wcs crossing in signoff/vitane_crossings.toml
   * - 13
     - noise_10k was 421 nV/rtHz at fast_hot and 446 at the ff_wcs crossing. Flicker was 26 % of
       the power at 10 kHz, two thirds of it in the core mirror, so op-amp current alone reached
       about 388.
     - serious
     - Mirror units are 8 / 8 um over 192 um of rppd degeneration, which cut M2's flicker. A
       four-unit op-amp tail reached 379 at ff_wcs but left the start-up cycling at fast_hot, and was
       dropped. The ff_wcs crossing stays above 400.
     - row noise_10k at every corner and at the crossings. The design notes (Noise and PSRR) list
       each .noise contribution at tt and ff_wcs on the extracted core.
   * - 14
     - startup_inject was ground current less supply current, a net in which 1.87 nA out of vg and
       1.33 nA into vref cancelled to 0.16 nA.
     - moderate
     - The idle bench wires the blocks apart with a 0 V meter on each of vg, vref, va and va_tap and
       prints the sum of the four magnitudes.
     - row startup_inject
   * - 15
     - The 10 ms runs ended mid-ramp. At fast_hot the run stopped at 8.58 ms with the rail at
       1.13 V and read its final vref there.
     - moderate
     - Each run lasts until the end of the ramp plus 400 us, and the final value is taken there.
     - row settle_ramp_10ms
   * - 16
     - The sink-bias filter sat 6.8 to 8.1 times below the loop crossover, not the ten times its
       comment gave.
     - minor
     - The ratio is stated. With the kit's bcs rppd and cap_cmim the filter sits 4.8 to 7.7 times below
       the crossover, and the margins stay above 75 degrees. An 11 pF filter that met ten times made
       the idle run stop at the first kick's edge.
     - row loop_phase_margin
   * - 17
     - Comments disagreed with devices: the kick's comment named a 13/0.5 um output PMOS and a
       leakage under 1 nA, and xzero was called off at lock.
     - minor
     - The start-up's comments were rewritten with the new devices.
     - reading of the start-up's netlist against its comments after the kick and detector changed
   * - 18
     - 216 nV/rtHz of flicker at 10 kHz extrapolates to about 300 uVpp from 0.1 to 10 Hz against
       the 150 uVpp stretch, two thirds of it from the core mirror.
     - moderate
     - Wider mirror units lower the flicker at fast_hot from 21.6 to 15.6 uV/rtHz at 1 Hz
       (schematic). The op-amp now carries 62 % of it, so the chopped op-amp is the next step.
     - stretch row noise_0p1_10hz from the model bench: 191 uVpp at tt, 182 at slow_cold and
       205 at fast_hot, from the op-amp (24.2 uV rms at tt) and M2 (17.0 uV rms), not met
   * - 19
     - The first-order equation with the simulated VBE gives 0.5942 V at tt against 0.6007 V from
       the transistors, so a model on ideal delta-VBE and an ideal mirror ratio misses
       model_agreement four times over.
     - moderate
     - The model takes delta-VBE against temperature, the mirror ratio at its drain voltages and
       the op-amp offset from block benches at the same corner. Its diode benches find delta-VBE
       2.3 % above VT ln 8 at 25 C, 5.8 of the 6.2 mV gap.
     - row model_agreement, 0.26, 0.23 and 0.30 mV at tt, slow_cold and fast_hot, and the fault
       trim_pins_reversed, which the model must miss

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The design with the drawn core, the model and the datasheet was read as a designer would: a
clean-clone CI run, the start-up's nodes through power-up, sagging rails and both trim extremes,
the noise and supply rejection broken down at the crossings on the extracted core with trial
variants in a copy, and the loop with 0 to 100 pF on vref. Findings 20 to 23 led to a new
start-up, which steers the op-amp with a current into va instead of holding vg against it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - At every release, release rises to the rail in under 1 us and couples through xready_cap
       (about 240 fF) onto ready, which floats at that moment. At fast_hot, 85 C, on the 10 us ramp
       ready reaches 1.796 V on a 1.32 V rail, and 1.96 V at ff_wcs, -20 C. The Schmitt trigger's
       NMOS gates see 1.96 V on 1.2 V oxide, and xgain_load_4's drain junction to its well is
       forward-biased.
     - serious
     - xready_cap is gone, and no capacitor joins a switching node to a node that can float.
       ready is driven in every state, and the kick is one PMOS whose channel always joins the
       rail to va, so no inner node is left floating.
     - row startup_excursion (startup bench, every start-up net and the four core nets it touches,
       0.1 V or less) in signoff/vitane.toml (both ramps, both temperature ends) and
       signoff/vitane_crossings.toml (10 us ramp); the dip bench prints the same figure in
       records/dips.csv
   * - 21
     - At slow_cold, untrimmed, with the rail falling from 1.08 to 0.82 V and staying there, the
       kick comes back at 1.07 ms. ready, with no designed pull-down while the kick is on, creeps
       from 0.11 to 0.515 V over 6.5 ms, the start-up releases, vref falls to 0.459 V and the kick
       returns, every 6.7 ms. At 0.80 V (slow_cold) and 0.76 V (ff, -20 C) the Schmitt trigger sits
       halfway for 20 ms.
     - serious
     - ready is pulled up by a copy of the core current straight from the rail and pulled down by
       the gain stage, the zero-current detector and a kick hold, each a device in strong or weak
       inversion, so no state rests on leakage or tunnelling.
     - records/sags.csv (``make sags``): the rail down to 0.95, 0.90 and 0.82 V, held 20 ms, at
       slow_cold and ff, -20 C, with kicks counted and the trigger's input at a rail
   * - 22
     - The comparator alone, core nets held at their locked values, 40 mismatch samples at
       slow_cold: release at vref - va_tap = 38.9 +/- 5.7 mV and re-arm at 7.6 +/- 4.4 mV (31
       samples, 9 stopped at the trigger's edge), not the 60 and 24 mV of its comments. At code
       11111, ff, -20 C, 10 us ramp, the dip after release leaves 34.9 mV, 4.3 sigma from re-arming.
     - moderate
     - The comments give the comparator bench's thresholds over 40 samples: release at 56.1 +-
       6.6 mV and re-arm at 1.4 +- 4.4 mV at slow_cold, -20 C (33 finished). The release step is
       now about 15 mV, so after release vref - va_tap stays at 30.6 mV or more in the 40-seed
       10 ms runs and 43.3 mV or more at the trim extremes at -20 C, 6.7 and 9.6 sigma above
       re-arming. At ff, -20 C the kick stays on after a re-arm near lock in 31 of 40 samples,
       which is open (signoff/pending).
     - records/comparator_slow_cold.csv and records/comparator_fast_hot.csv (``make comparator``,
       benches/comparator.sp, 40 samples each at -20 C), and release_floor_mv in
       records/startup_codes.csv
   * - 23
     - At code 11111, fast_hot, -20 C, 10 ms ramp, ngspice stops with 'timestep too small' at
       6.05 ms (rail 0.80 V) as the kick lets go. The six slow mismatch samples crawl on the same
       plateau, and the dip bench stops with 1 us edges, which the datasheet then excludes from its
       operating conditions.
     - moderate
     - The kick no longer holds vg against the op-amp, so there is no soft release and no plateau.
       All 18 dips with 1 us edges recover, and the datasheet no longer excludes fast returns of
       the rail. The 10 ms runs still stop with 'timestep too small' at the trigger's flip in 4 of
       41 seeds and 1 of 8 trim-extreme runs, traced to the floating middles of the stacks on
       ready, which is open (signoff/pending).
     - records/startup_codes.csv (``make startup-codes``), records/mismatch_200.csv (``make
       mismatch-200``), records/dips.csv with 1 us edges (``make dips``)
   * - 24
     - noise_10k at ff_wcs, 410 nV/rtHz, is listed out of reach, but a third op-amp tail unit with
       24 / 8 um loads gives 390 and that with a 60 / 8 um pair 377 (292 to 377 at six corners,
       margin at least 65.8 degrees). The recorded attempts changed three things at once.
     - serious
     - A third tail unit with 24 / 8 um loads and a 60 / 8 um pair at the same densities (design
       notes, Noise and PSRR). The 360 nV/rtHz aim is missed at ff_wcs by about 8 nV/rtHz.
     - row noise_10k in signoff/vitane.toml and signoff/vitane_crossings.toml, with the
       out-of-reach line gone from signoff/pending
   * - 25
     - psrr_1k at fast_low (ff, 1.08 V, 85 C, bcs) is 40.67 dB, 0.67 dB above its limit. M3 sits
       0.114 V above saturation (gds 82.8 nS), M1 and M2 0.208 V (44.7 nS). 16 / 8 um mirror units
       buy 4.4 dB, 32 / 8 um 6 dB, and a cascode needs 0.32 V where M3 has 0.337 V.
     - serious
     - Mirror units of 16 / 8 um over 224 um of degeneration, which buy 3.3 dB at fast_low and
       cost 0.5 dB at fast_hot, and a 90 kohm nulling resistor for the margin the wider gates
       cost.
     - row psrr_1k in signoff/vitane.toml and signoff/vitane_crossings.toml
   * - 26
     - The small-signal benches can start in the kick-on state. benches/nodeset.spice guesses vg at
       vdd - 0.7 V, while at slow_cold the locked value is vdd - 0.755 V, and with the noise fix of
       24 the slow_cold noise and PSRR operating points settled with vref at 0.829 V. The loop
       bench keeps its own copy of the guesses, which has drifted.
     - moderate
     - benches/nodeset.spice, which every small-signal bench includes (the loop bench wires the
       blocks under the same names), powers the circuit up for 100 us and sets every guess from
       the end of that transient, so Newton starts at each corner's lock.
     - every small-signal bench at every corner and crossing in the CI run, each checking that
       vref lies in the window before it measures
   * - 27
     - scripts/psrr_breakdown.py stopped on the extracted core ("no mirror rows in vitane_core"),
       and scripts/noise_breakdown.py grouped devices by Magic's instance numbers, so R1, the
       second-largest source at ff_wcs, never appeared.
     - moderate
     - Both scripts map Magic's numbered devices back to the schematic's by the nets on their
       terminals (scripts/probe.py), so they group the extracted core as they group the schematic.
     - tests/test_breakdown.py, on a small netlist in Magic's form
       (tests/cases/breakdown/extracted_core.spice): the known mapping, noise grouped by schematic
       device, the rails split by mirror row, and devices that match nothing failing
   * - 28
     - The design notes budgeted PSP gate noise as about 60 % extra, but in PSP103 the igig term
       is part of the channel noise. A pair device with its gate on a stiff source gives 546 and
       345 fA/rtHz that combine to 646, against 648 from the textbook.
     - minor
     - The design notes (Op-amp, PSP gate noise) state that the igig and idid terms together make
       the channel noise, and no budget adds igig on top.
     - reading of the design notes
   * - 29
     - The design notes' table of this revision's figures contradicted the README (fast_hot PSRR
       41.7 against 48.9 dB, the loop at ss_bcs "stop" against 77.1 degrees). Figures were typed
       in several places by hand, and the vref window stood in 11.
     - minor
     - The vref window stands in benches/window.spice alone, which the benches include and
       measure/window.py reads for the scripts and the model. The README's results tables and the
       datasheet's come from the run's values by doc/results_table.py (``make tables``). The design
       notes keep failures and their causes, not tables of current figures.
     - tests/test_window.py (the reader's known values, garbled and missing files, the benches'
       check lines in ngspice), tests/test_results_table.py (a whole-run case, missing markers and
       garbled runs failing), and reading

