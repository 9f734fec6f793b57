Design notes
============

Each entry records a failure met while designing Vitane, its cause and its fix, in a few lines.
Figures are from simulations at the corner named, on the schematic unless the entry or its section
names the extracted core. The design's current figures are in the README and the datasheet, whose
tables doc/results_table.py writes from the run.

Core
----

Diode wiring
   The first netlist put the npn13G2 collector and base on vss, which reverse-biases the junction
   with the emitter on va. The vertical npn is used as a diode with collector and base on the anode
   and the emitter on vss.

R2 from the plan's ratio
   R2 at 8.5 R1 gave 142 ppm/C at tt with an ideal op-amp, rising with temperature. The drift run
   puts R2/R1 at 8.2, so R1 is 64 units and R2A and R2B 525 units each.

LSB against the unit
   At R3 = 125 kohm an LSB is 625 ohm, while a 0.5 x 1 um rppd unit is 648 ohm. R3 was made 200 units
   so that one unit is one LSB, which sets the branch current to 2.98 uA, and R1 and R2 were scaled
   to match.

rsil section of the smallest segment
   At 0.5 um width the rsil contact heads alone are 18 ohm, more than the 14.8 ohm that the 1-unit
   segment needs. Every rsil section is 1 um wide.

rsil share
   A 2.1 % rsil share left -3.9 ppm/K on every resistor at tt. 2.23 % nulls it.

Mirror ratio against temperature
   The M3 to M1 ratio moves 0.21 % at tt and 0.37 % at slow_cold over -20 to 85 C, against a 0.1 %
   target, because the Early voltage at slow_cold is about 17 V. A length of 16 um would reach only
   about 25 V and put about 7 pF on vg. The change is nearly linear and R2 set from the drift run
   absorbs it, so the drift rows are met. It stays a target for the next revision.

Op-amp
------

Systematic offset
   The first cut had a degenerated load and a weak-inversion driver, so the first-stage output sat
   0.14 V above the mirror node. With the pair's gm/gds near 35, that gap gave 3.9 mV of offset.
   The driver now has the load's shape and current density, and the offset is 0.04 to 0.18 mV.

Load gm/ID
   A load at gm/ID 5 or less needs more than 0.53 V of source-gate voltage at slow_cold, which
   takes the input pair out of saturation. The load runs at gm/ID 12.5, so the input noise is
   38.7 nV/rtHz at tt instead of 23.

Nulling resistor
   At 114 kohm the zero fell below the unity-gain frequency, which moved it to 2.5 MHz with 31
   degrees of margin. The resistor is 64 kohm.

Negative conductance on vg
   Without a filter on the sink's bias, the op-amp fed by an M4 stand-in had 33 degrees of margin at
   fast_hot and 57 at tt. The sink's gate is filtered by 0.98 Mohm of rppd and 5 pF of cap_cmim,
   about 30 kHz, and the margins are 58 and 76 degrees.

Operating point at fast_hot
   The op-amp bench stopped with 'timestep too small' and a singular matrix at the Miller node.
   The bench sets rshunt=1e12 and a nodeset.

PSP gate noise
   A budget that added the kit's PSP igig term on top of the channel noise counted about 60 % too
   much for the input pair. In PSP103 the channel's white noise is split into idid and igig, and
   their sum is the whole of it. One pair device at 1.5 uA, gm/ID 24.8, with its gate on a stiff
   source gives 542 and 382 fA/rtHz, which combine to 663 fA/rtHz, against 693 fA/rtHz from 2 q ID
   (benches/pair_noise.sp, tt). The budgets take idid and igig together as the channel noise.

Start-up
--------

The start-up senses the core current with a long PMOS on vg and compares vref with va_tap in a
ratio comparator whose tail is that PMOS. While the comparator asks for a kick, the start-up
pushes 170 to 380 nA into va, the op-amp's inverting input, so that the op-amp itself lowers vg,
and a pull-down from vg into vref moves vg while vg sits a threshold above vref, where the
op-amp has no tail current. Hold units give the comparator its hysteresis, a gain stage whose
load is a copy of the core current drives ready from rail to rail, and a Schmitt trigger turns
ready into one release. The figures below are from the extracted core with the other blocks as
schematics unless an entry says otherwise.

No kick from zero current
   The kit's NMOS off leakage is far above the PMOS subthreshold current, so the comparator first
   defaulted to "released" and never kicked. It now has three vref units against one va_tap unit,
   so that equal inputs count as a kick.

No kick in the cold
   A leakage stack that held ready low at zero current worked at 85 C but not at -20 C, where the
   core stayed off through the whole 10 ms ramp at tt. An NMOS with its gate on vg and its source
   on vref, in strong inversion in that state, replaced it.

Zero-current detector on at lock
   That NMOS, 0.3 / 8 um, has a threshold of only 0.16 V at fast_hot with vref under its source,
   while vg - vref is +0.074 V at lock, so it carried 1.3 nA into vref and passed supply ripple to
   it (0.084 V of margin). It is now 0.15 / 0.13 um, whose halo raises the threshold to 0.40 V at
   fast_hot, under a 0.15 / 16 um limiter that keeps it from kicking again on the dip of vref after
   a release. The idle bench prints its margin at lock, the model's threshold less VGS, as
   zero_margin_v.

How low a rail the loop holds
   A release can come at a rail where the loop cannot hold. With the start-up taken out, the locked
   loop walked down the rail in a slow transient keeps vref within 1 % of its final value down to
   0.96 V (ss, -20 C), 0.97 V (tt, -20 C), 0.94 V (ff, -20 C) and 0.93 V (ff, 85 C), and falls
   smoothly below, 0.53 V at a 0.80 V rail at ff, -20 C. The op-amp's output sources 8 uA at ss,
   -20 C and 1.08 V, 15 uA at tt and 23 to 33 uA at ff, 1.32 V. A PMOS threshold on vdd - va cannot
   place the release inside 0.95 to 1.03 V at both ss, -20 C (va 0.675 V) and ff, 85 C, so the
   criterion stays soft, and a release below the hold rail must not kick again abruptly.

Gate tunnelling
   NMOS gate leakage is about 1 nA/um2 at tt and 1.2 V and about 8 nA/um2 at fast_hot. A 0.15/20 um
   limiter gated by ready made the draw 27 nA at fast_hot, and 0.15/40 um limiters gated by the rails
   made it 55 nA. No limiter gate sits on a rail.

Long channel in one piece
   A single 180 um M5 channel threw its gate charge onto the comparator tail in transient and drove it
   to -2.6 V. M5 is eight segments with about 100 fF on the tail.

M5 too strong
   At 1/300 of a core unit M5 carried about 24 nA, because it has no source degeneration, and the
   draw was 36 nA. It is 1/600 of a unit in W/L.

HBT self-heating
   With the kit's default selft=1 the idle transient stopped with 'timestep too small' in Q2 during
   the ramp, at zero current. Self-heating is off in the core, where a unit carries under 0.1 uA.

Injection measured as a net current
   startup_inject was ground current less supply current, so the kick's 1.87 nA from vg and the
   detector's 1.33 nA into vref cancelled to 0.16 nA. The idle bench now wires the blocks as in the
   top level with a 0 V meter on each of the start-up's four core pins and adds the magnitudes.
   The first cut reads 2.98 nA in it at fast_hot, with a detector margin of 0.084 V.

10 ms runs ended mid-ramp
   The start-up bench stopped at ramp x min(1.08/vdd, 1) + 400 us, so at fast_hot it read the
   final vref at a 1.13 V rail. It now runs to the end of the ramp plus 400 us.

Wire loads in the idle bench
   benches/idle.sp wires the blocks apart to meter the start-up's pins, and it carried the first
   cut's six estimated wire loads (15 to 40 fF) on the core's nets, on top of the extracted core's
   own wiring, after ip/vitane.spice and the loop bench had dropped them. They are gone.

First kick and its release, replaced
   The first start-up pulled vg down through two 4 / 0.13 um NMOS, about 1 mA, against the
   op-amp's output stage. vref followed the rail while it was on (1.15 V for 8.9 us at fast_hot),
   the op-amp wound up, and the kick needed a soft release over tens of microseconds. On that
   plateau ready, the trigger's input, was held only by xready_cap's gate tunnelling. ngspice
   stopped at the kick's edges (8 of 40 idle mismatch samples, the 10 ms ramp at slow_cold and at
   fast_hot, -20 C, dips with 1 us edges) or crawled (six of 200 untrimmed samples past
   signoff's 30 minutes). release coupled through xready_cap onto the floating ready and threw it
   to 1.96 V on a 1.32 V rail at ff_wcs, and on a rail sagging to 0.82 V the block cycled every
   6.7 ms as ready crept. Weaker kicks (2 uA, W/L near 1), a follower on va, and eighteen loads
   of ready were tried over two revisions. None ended both the stops and the crawl, because each
   one moved the plateau rather than removing it. The fix was to stop fighting the op-amp, in the
   entries below.

Kick against the op-amp, redesigned
   The 1 mA kick on vg held vg at 2 mV against the op-amp's output stage, so vref followed the
   rail while it was on, the op-amp wound up, and the kick needed a soft release whose plateau
   made ngspice crawl or stop. The kick is now a current into va. With the diodes off, va - vb is
   that current times R2A, tens of mV against a sub-mV offset, so the op-amp lowers vg itself and
   is never held against its own output. Near lock the current moves vref up by about 15 mV, and
   the release is a step of that size, with no wound-up stage and no slow release.

A plain pull-down on vg
   The first cut of the new kick also pulled vg down through 0.15 / 16 um, 1.1 to 2.0 uA, while
   the kick was on. At tt, 10 us ramp, the release removed 1.8 uA that the op-amp had been
   sourcing, vg rose 60 mV and vref fell to 0.511 V before it settled. The pull-down now runs from
   vg into vref through a 1 / 4 um NMOS with its gate on vg, so it pulls only while vg sits a
   threshold above vref and has faded before lock.

A pull-down that faded too early
   With that detector at 0.15 / 0.13 um, whose halo raises its threshold to about 0.45 V, the
   pull-down faded with vref near 0.2 V at tt, and vg then moved only as fast as the op-amp's tail,
   a copy of the small core current, could slew it: vref stayed near 0.2 V for 15 us. The
   detector is 1 / 4 um, which has no halo and conducts down to vg - vref of about 0.3 V.

Injection too small for the op-amp's pair
   At 0.15 / 80 um the current into va was 50 nA at ss, -20 C, which put about 20 mV across the
   op-amp's inputs. The pair then carried only a third of its tail to one side, and vg slewed at
   0.004 V/us with vref near 0.18 V for 20 us. At 0.15 / 24 um (170 nA at ss, -20 C) the pair is
   fully steered. The larger current costs a larger step at release, about 15 mV on vref.

Trigger edge stopped ngspice
   With the trigger's NMOS feedback at 0.3 / 0.13 um and bare inner nodes, 14.5 uA crossed the
   trigger as ready rose, and ngspice stopped with 'timestep too small' at 18.2 us at tt and at
   39 us at slow_cold, at the edge. The feedback device is 0.15 / 16 um, which limits that current
   to about 1 uA, and kick_gate carries 35 fF of NMOS gate. Both stops ended.

Current-mode comparator leaked at ff, 85 C
   A comparator that drove ready from rail to rail with NMOS and PMOS mirrors of its two sides was
   tried. At fast_hot, 85 C, a 1 / 1 um NMOS with its gate at vss and 1.3 V on its drain carries
   12 nA, so the idle copies of the mirror carried 12 to 14 nA, ready sat 5 mV below the rail only
   because the pull-up was larger, and the start-up drew 38 nA. The comparator is back to the
   first cut's, whose output detect sits at vss at lock, so its output unit has no drain voltage,
   and the gain stage's pull-down is a single 1 / 0.13 um halo device (about 1.7 nA off at ff,
   85 C) against a load that copies three times the sense current.

Kick chain thrown above the rail
   With the current into va made by four 0.15 / 6 um segments whose gates were all on release,
   the segments' inner nodes floated once release rose, and the channel charge threw them to
   1.77 V on a 1.08 V rail at slow_cold, -20 C, 0.69 V above it. A single switch now sits at the
   rail, and the segments' gates are on vss_startup, so their channels join every inner node to
   va whatever the switch does.

Stacked halo pairs with floating middles
   The release inverter's two stacked 0.3 / 0.13 um NMOS and a stacked feedback in the trigger
   left their middle nodes floating once both were off, and the falling kick_gate coupled them to
   -0.22 V. Each is one device now, which costs about 0.4 nA of leakage at ff, 85 C.

zero_mid below vss
   After the kick vg falls quickly as the op-amp settles, and with both devices on zero_mid off,
   their gates coupled it to -0.063 V at slow_cold. It carries 10 fF of NMOS gate now.

Release with vref below va_tap at slow_cold, 85 C
   Once xzero had faded, with vref near 0.24 V, the comparator alone held the kick, but the sense
   copy's 0.43 nA went mostly into the 100 fF tail capacitor as vg fell, the pair received 0.2 nA,
   and xout's 0.25 nA of leakage pulled detect low. The start-up let go at vref - va_tap = -46 mV
   (startup bench, slow_cold, 85 C, 10 us ramp), and the core locked only because the op-amp was
   already near lock. The tail capacitor is gone, and a kick hold, a 0.15 / 16 um NMOS from ready
   into vref with its gate on vg behind a switch on kick_gate, holds ready low until vg comes
   within about 0.2 V of vref. The release then comes at vref - va_tap = +70 mV. A 1 / 4 um hold
   pulled vref down to 0.12 V through ready while ready sat below vref, so the hold is narrow.

Release edge stopped ngspice at tt, -20 C
   On the 10 us ramp at tt, -20 C, ngspice stopped with 'timestep too small' at 21.9 us, at the
   release, while a copy of the same deck that saved other nodes went through. ready, the
   trigger's input, had only a few fF inside the trigger's feedback. It carries 35 fF of PMOS gate
   to vdd_startup now, and the bench's own deck runs through.

Stop at the release on a low rail
   On the 10 ms ramp at slow_cold, -20 C, code 00000, ngspice stopped with 'timestep too small' at
   7.533 ms with the rail at 0.81 V, naming a Q2 unit of the extracted core. 0.81 V is below the
   rail that the loop holds, so vg sat 0.34 V below vref, and the stop came as kick_gate began to
   fall. With vg that far below vref xkick_hold is off, and as its switch opened kick_hold floated
   with only the two devices' junctions and overlaps on it. About 10 fF of NMOS gate (1 / 1 um) from
   kick_hold to vss_startup ends the stop (release_floor 43.2 mV, excursion 0.042 V), and the
   other seven code runs, the 10 us ramps at tt and slow_cold and the idle bench at fast_hot, 85 C
   (9.81 nA of draw) keep their figures.

Stops at the kick's edges (open)
   In the comparator bench at slow_cold, -20 C, 7 of the first 17 mismatch samples stopped with
   'timestep too small' as the sweep took vref - va_tap through the re-arm threshold, and with the
   kick_hold capacitor in, sample 2 stopped at the power-up's release and sample 1 at the re-arm.
   The 10 ms ramp at slow_cold, -20 C stopped at the release at mismatch samples 5 and 8 (7.7 ms)
   and at fast_hot, -20 C, code 00000 (5.7 ms). Each names the first Q1 or Q2 unit, which only
   means that all units carry the same current, and the schematic core stops there too. Most of
   these stops come and go with a breakpoint at tstart or a 1 pS shunt on any one of eleven
   start-up nodes, while method=trap and 100 Newton iterations a step leave them, so each is a
   knife edge in the circuit. Nodes with almost no capacitance sat inside the positive feedback:
   pull_mid, between the pull-down's two off devices at lock, and, inside the hysteresis loop,
   detect (a few fF) and the hold units' middles (under 1 fF). Each now carries 10 fF of NMOS
   gate. With them the three 10 ms runs lock (release floors 41.9 and 48.6 mV at samples 8 and 5),
   the re-arms of samples 4 and 6 go through, and 3 of 12 comparator samples still stop at the
   power-up's release (35.0 to 35.4 us). 40 fF on schmitt_n, zero_mid, kick_hold and pull_mid in
   place of 10 fF left 2 of 12 comparator samples stopping.
   The stop at slow_cold, -20 C, code 00000 on the 10 ms ramp (7.548 ms) came back with these
   capacitors and is not a knife edge: a trigger pull-down of 0.3 / 1 um in place of 0.3 / 0.13 um
   stops it at 7.547 ms. It comes as the trigger flips on a 0.815 V rail, with vg 0.35 V below
   vref, so that xkick_hold and xzero, both gated by vg with their sources on vref, are off, and
   kick_hold and zero_mid float between two off devices as the switch above kick_hold opens. A
   1 pS path from kick_hold or from zero_mid to vss_startup lets the run through (release floor
   46.0 mV). So the cause is the floating middles of the two-device stacks on ready, which a
   capacitor only slows. The fix, a defined path on each of them in every state that costs no
   current at lock, is not made in this revision. A trial that moved the kick hold's switch and
   the pull-down's limiter below their vg-gated devices, onto vref, so that neither middle floats,
   locked that run (release floor 45.7 mV), but 2 of mismatch samples 1 to 22 still stopped
   against 4 without it, sample 17 at the same 7.591 ms in both, so a second cause remains. The
   kit's users report the same stop, naming the npn13G2 instance, at fast switching edges.

Kick stuck on after a re-arm at ff, -20 C (open)
   In the comparator bench at ff, -20 C, 31 of 40 mismatch samples never let the kick go after the
   sweep re-armed it (records/comparator_fast_hot.csv). With the kick on, the locked loop settles
   with vref - va_tap at about 35 mV (sample 10) against 127 mV before the re-arm, because the
   current pushed into va moves the loop's balance, and that lies below the release threshold. The
   7 samples that let go read release at 150 to 160 mV there, against 56 mV at slow_cold. At
   power-up the overshoot takes vref - va_tap far above it, so the power-ups, sags and dips all
   end released, but a re-arm with the loop still near lock can leave the kick on at ff, -20 C. The
   release must sit below the loop's kick-on balance at every corner. Not fixed in this revision.

Nodes above a collapsing rail in a dip
   With 1 us edges, a 10 us dip to 0 V recovers at every locked corner (dip bench, 12.2 us at tt,
   19.9 us at slow_cold, 10.8 us at fast_hot, from the rail's return through 1.08 V), with no
   simulator stop. Its excursion figure read 1.83 to 1.87 V. Broken down node by node at
   slow_cold, two causes were couplings: the segmented kick chain's inner node went to -1.87 V on
   the rail's return, and schmitt_p, whose capacitance went to vdd_startup, to -0.75 V as the rail
   fell. Both are fixed (one kick device, schmitt_p's capacitance to vss). The rest is the rail
   falling faster than the nodes can follow. When the rail reaches 0 V in 1 us the sense chain
   sits 0.46 to 0.52 V above it, ready 0.43 V, detect 0.38 V, and the core's own nets 0.14 V
   (vref, with its 2 pF) to 0.27 V (vb), each held by a drain junction to its well. No circuit
   change removes that part, so the dip bench's excursion stays above 0.1 V for dips to 0 V with
   1 us edges. The row on the start-up bench, a power-up, holds it to 0.1 V.

ready held by leakage and tunnelling, ended
   ready's pull-up passed through xrail, a PMOS that conducted only once the rail cleared va, so
   while the kick was on and the comparator said "released" nothing drove ready, and xready_cap's
   gate tunnelling held it. Both are gone. ready's pull-up is a copy of the core current straight
   from the rail, its pull-downs are the gain stage and the zero-current detector, and none of its
   states depends on leakage. No capacitor couples a switching node onto ready.

Benches
-------

Operating point of the small-signal benches
   Without a starting guess the noise bench's operating point ran for over 16 minutes in gmin
   stepping. benches/nodeset.spice guides Newton to the locked state, and every small-signal bench
   still checks that vref lies in its window before it measures.

Fixed guesses gone stale
   The guesses were fixed values, and vg at vdd - 0.7 V missed slow_cold's lock by 55 mV. With the
   three-unit op-amp the slow_cold noise bench spent over 5 minutes in gmin stepping, and the fixed
   start-up guesses alone left Newton failing at ff_wcs and fast_hot after the mirror resize, with
   14 minutes of gmin stepping. ngspice's transient operating point (optran) reaches the lock, but
   gives the transient's last point rather than a converged solution (psrr_1k at fast_low 40.57 or
   40.05 dB by step, against 40.67 dB from Newton), and a tran followed by op keeps nothing of the
   transient. benches/nodeset.spice now powers the circuit up on a 10 us ramp for 60 us, sets
   every guess from the last point with alterparam and reloads with reset, so each bench's own
   analysis starts Newton at its corner's lock. The loop bench wires the blocks under the fixture's
   names so that the same file serves it. The power-up takes about 50 s of each small-signal run.

Power-up of the guesses started at the full rail
   The supplies of the small-signal benches carry dc {vdd} beside their ramp, and a source's dc
   value sets a transient's first operating point. So the guesses' power-up began with the same
   operating point at the full rail that it was meant to avoid, on fixed guesses, and at fast_low
   with the new start-up it spent over 20 minutes in gmin stepping (noise, psrr and drift benches).
   With uic in its place the slow_cold power-up ended unlocked at 100 us (vref 0.22 V), so uic was
   not taken, and why that start did not lock was not found. The benches' supplies now take dc
   {supply_dc}, 0 V for the power-up, and every guess
   starts at 0 V. After the power-up alterparam sets supply_dc to vdd and the guesses to the
   power-up's last point before the reset.

Power-up of the guesses stopped
   With a 0.5 us step the guesses' power-up stopped with 'timestep too small' on a Q2 unit 3.7 to
   6.8 us into the ramp (tt, ss_bcs, slow_cold). It runs with gear and a 50 ns step, as the start-up
   bench does. The cause in the circuit was not found, so this stays open.

Model sweep at the full rail
   The model bench's whole-circuit sweep kept dc {vdd} on its supplies when the small-signal
   benches moved to dc {supply_dc}, so its power-up began with the operating point at the full rail
   on zero guesses. In the CI run the tt model was still in gmin stepping after 30 minutes, which
   left model_agreement with no value and the trim_pins_reversed fault with nothing to catch. Its
   supplies now ramp as the other benches' do, and the tt model runs in 5 minutes.

Guesses file not found by the model
   Once the guesses moved to benches/guesses.spice, which benches/nodeset.spice includes by a path
   relative to the project, every model run stopped with 'Could not find include file', because
   the model runs ngspice in its own folder with a .spiceinit of its own. model_agreement had no
   value in the CI run and trim_pins_reversed had nothing to catch. The model's .spiceinit puts the
   project's root on ngspice's source path, as signoff's does.

Model sweep from a distant temperature
   With the guesses taken from the power-up at the corner's temperature, the model's whole-circuit
   sweep still began at 25 C, so at fast_hot its first point started Newton from the 85 C lock and
   spent over 12 minutes in gmin stepping. The sweep now starts at the temperature point nearest the
   corner's and runs out both ways, and each corner's model takes about 2.5 minutes.

Dead-rail operating point of a mismatch sample
   In the CI run idle sample 18 at tt had not finished after 30 minutes, and sample 13 took 23.
   A copy of sample 18 that stopped its transient at 15 us was still in the first operating point
   after 2 minutes: at 0 V the matrix was singular on the resistors' inner nodes and gmin stepping
   wandered. The locked-state guesses at 0 V give that point its answer, so they stand in
   benches/guesses.spice, which the power-up of benches/nodeset.spice and the start-up, dip, sag
   and comparator benches include. Sample 18 now runs in a minute.

Sign-off time
   A time point of the whole circuit costs about 23 ms of CPU, and the CI run spent about 500
   CPU-minutes, where the project allows 180. 46 idle runs of 400 us at a 50 ns step were the
   largest share. The idle and untrimmed benches now take the operating point that Newton reaches
   from the end of the power-up, which matches the old 350 to 400 us average to the fourth digit at
   tt and halves the run, the power-up ends at 60 us, 24 us past the slowest lock, the 10 us
   start-up runs end 200 us after the ramp, twice the settle limit, and the dip bench starts its dip
   at 100 us and ends 200 us after the return.

Noise input source
   ngspice aborted the noise analysis with 'too many iterations' when the input source had no ac
   value. The supply source carries ac 1 in the noise bench.

Stopped transients
   When a transient aborts, meas reads the empty window as zero, so a stopped idle run printed a
   supply current of 0 uA, which meets its row. The idle and startup benches refuse a run that ended
   early.

Coarse step in the untrimmed bench
   The untrimmed bench held its step to 0.5 us. In the 200-sample run, sample 47 stopped with
   'timestep too small' at 5.7 us, just after the kick came on. With the 50 ns that the idle and
   start-up benches use for the kick's edges, the sample runs through and reads 0.6029 V.

Trim sweep by operating point
   A first trim sweep solved one operating point per code. At slow_cold, code 11011 read 3.2 mV
   above code 11010, a false reversal. Its operating point had failed gmin and source stepping, and
   ngspice's transient fallback stopped with the op-amp's inputs still 0.4 mV apart. The sweep and
   the untrimmed mismatch run now step the code in one transient after a supply ramp, and
   scripts/records.py marks a run whose log shows a numerical stop as failed.

Figures typed by hand
   The design notes' table of this revision's figures contradicted the README (fast_hot PSRR 41.7
   against 48.9 dB, the loop at ss_bcs "stop" against 77.1 degrees), and the vref window stood in
   11 places. Each had been typed from a different run. The window stands in benches/window.spice
   alone, which the benches include and measure/window.py reads, and doc/results_table.py (``make
   tables``) writes the README's and the datasheet's results tables from the run's values.

Layout
------

The README (Layout) describes the drawn core, its floorplan and its checks.

pSD gaps between npn cells
   The first run of the deck gave 364 pSD.b errors: the npn13G2 cells' pSD rings at 7.0 x 7.4 um
   left gaps of 0.30 and 0.29 um against 0.31 um. pSD now fills the space between the cells.

pSD over the collectors
   A single pSD rectangle over the whole array hid all 196 npn13G2 from Magic, which then shorted
   va to vss through the substrate. The cell's pSD is a ring whose hole keeps the collector n+. The
   fill leaves each cell's hole open.

Via2 space on the emitters
   Nine Via2 cuts on each emitter at 0.4 um pitch gave 0.21 um of space against 0.22 um, 1,176
   errors. The pitch is 0.45 um.

Floating dummies
   The rppd dummies were shorted across their heads but left floating, 594 nets that only
   ngspice's gmin held. They are joined to vss through both dummy rows and the ptap strip.

Solver stall on the extracted core
   Magic's netlist holds 12,600 capacitors, most of them couplings of a few aF between resistor
   units. With them ngspice's default solver did not finish the core's operating point in 5
   minutes, while without capacitors it took 1.8 s. layout/extracted.py leaves out every
   capacitor under 1 fF, and the operating point takes 1.7 s. That keeps 78 % of the capacitance
   (74 % with the first cut's sizes, and at least 95 % on every port net). An idle run at tt took
   68 s at 1 fF, 69 s with no capacitors and about twice as long at 0.1 fF. The script also leaves
   out the 648 dummies whose terminals all lie on one net, as LVS does.

Self-heating in the extracted core
   Magic writes each npn13G2 without the schematic's selft=0, so the kit's self-heating came back.
   The idle transient at tt, 85 C printed 'temperature limiting function received NaN' and was
   stopped unfinished after 8 minutes. layout/extracted.py gives every npn13G2 selft=0, as the
   schematic has it.


Estimated wire loads
   The first cut's schematic carried estimated wire loads, 40 fF on vg among them, where the
   extracted core put 153 fF. Every bench of signoff/vitane.toml now simulates the extracted core,
   and ip/vitane.spice and the loop bench carry no estimates. Without them the schematic run at tt,
   85 C stops with 'timestep too small' in Q1 at 8.8 us, so schematic runs of the top level are no
   reference for transients.

Noise and PSRR
--------------

``scripts/noise_breakdown.py`` runs the noise bench's deck with a one-point summary and sorts
``print all`` by device, splitting each device's total into flicker, white (channel thermal, shot,
resistor thermal), PSP igig and gate current. ``scripts/psrr_breakdown.py`` feeds each vdd
connection (each mirror row, the op-amp, the trim pin's pull-up, the start-up rail) through its own
zero-volt source and injects 1 V at 1 kHz on one at a time, with the gate of the start-up's xzero
held at DC so that xzero's share is the difference. Both run on the extracted core, mapping Magic's
numbered devices back to the schematic's by the nets on their terminals (scripts/probe.py).

Breakdowns of the extracted core
   scripts/psrr_breakdown.py stopped on the extracted core ("no mirror rows in vitane_core"), and
   scripts/noise_breakdown.py grouped its devices by Magic's instance numbers, so R1, 149 nV/rtHz
   at ff_wcs, never appeared. Both looked for the schematic's instance names. scripts/probe.py now
   matches each extracted transistor and diode to the schematic's by its terminals' nets and each
   resistor string by the nets it joins, and tests/test_breakdown.py holds a small netlist in
   Magic's form.

First cut over the noise limit
   noise_10k was 421 nV/rtHz at fast_hot and 446 at ff_wcs, 26 % of the power flicker (schematic).
   The mirror and its degeneration gave 39 % of the power, the op-amp 38 % and the core's resistors
   and diodes 22 %. M2 led with 206 nV/rtHz, 150 of it flicker, because its noise current reaches
   vref with 1.6 k R3 against 0.6 k R3 for M1. The mirror units became 8 / 8 um over 192 um of rppd
   degeneration in place of 4 / 8 um over 96 um, which brought fast_hot to 383 and ff_wcs to 405
   (schematic). The gate stays within 21 mV of the first cut's, so the start-up's sense copy sees
   the same VSG.

Op-amp changes not taken
   A degenerated op-amp load would add about a MOS load's noise within the 0.53 V of load headroom
   at slow_cold. A four-unit op-amp tail with loads twice as wide and a 16 pF Miller capacitor gave
   355 at fast_hot and 376 at ff_wcs for 3 uA more, but the start-up then never released at
   fast_hot (vref 0.807 V, 61.5 uA after the 10 us ramp), and the small-signal operating points
   hung on the vg guess within 10 mV at slow_cold and ss_bcs. A 1:1 mirror with that tail gave 352
   at ff_wcs with the same trouble. These attempts changed several things at once.

noise_10k over its limit at ff_wcs
   410.4 nV/rtHz at the ff_wcs crossing against 400, 14.9 % of the power flicker (``python3
   scripts/noise_breakdown.py --config signoff/vitane_crossings.toml --corner ff_wcs``, extracted
   core). The op-amp gives 46 % of the power and the mirror with its degeneration 28 %, and R1 is
   the largest single source of the core. The 20 largest groups, in nV/rtHz, beside tt (355.2,
   ``python3 scripts/noise_breakdown.py --corner tt``):

   ======================  ======  =========  =======  =======  ======
   source                  tt      ff_wcs     flicker  white    igig
   \                       total   total      ff_wcs   ff_wcs   ff_wcs
   ======================  ======  =========  =======  =======  ======
   op-amp load, p side     122.6   149.7      75.9     113.9    60.4
   R1                      130.9   149.1      6.5      148.9    0.0
   op-amp load, n side     116.9   143.9      73.0     109.6    58.1
   M2 (2 units)            124.5   134.8      80.7     96.6     48.3
   op-amp pair, p side     107.6   127.7      47.7     100.1    63.4
   op-amp pair, n side     107.5   127.7      47.6     100.1    63.4
   M2 degeneration         112.4   125.1      6.0      124.9    0.0
   Q1                      72.4    82.8       2.4      82.8     0.0
   Q2                      64.9    74.2       1.1      74.2     0.0
   M3 (3 units)            64.8    70.1       42.0     50.2     25.1
   M3 degeneration         58.5    65.1       3.1      65.0     0.0
   R2B below the tap       56.7    64.5       2.7      64.4     0.0
   R3 above the trim       45.2    51.3       6.1      51.0     0.0
   M1 (2 units)            45.1    48.7       29.2     34.9     17.5
   M1 degeneration         40.7    45.2       2.2      45.2     0.0
   R2B above the tap       37.0    42.1       1.7      42.1     0.0
   op-amp sink filter      27.4    30.8       0.0      30.8     0.0
   R2A below the tap       20.5    23.3       1.0      23.3     0.0
   R2A above the tap       13.4    15.2       0.6      15.2     0.0
   op-amp driver           9.8     11.5       8.9      6.5      3.4
   total                   355.2   410.4
   ======================  ======  =========  =======  =======  ======

   The white and igig columns together are a device's channel noise (Op-amp, PSP gate noise). The
   op-amp's loads and pair gave 45 % of the power, so the fix went there first. Each change alone,
   at ff_wcs: a third tail unit with 24 / 8 um loads at the same density, 390.1; with the pair at
   60 / 8 um as well, 377.4; a fourth unit instead (32 / 8 um loads), 366.6. The op-amp takes the
   three-unit tail, 24 / 8 um loads and the 60 / 8 um pair, and the mirror change below, which the
   supply rejection needed, brings ff_wcs to 368.3 nV/rtHz (noise bench, extracted core). Its
   largest sources are then R1 148.8, M2's degeneration 132.9, the loads 121.9 and 117.2, M2 106.2
   and each pair device 104.1. M2's degeneration rose from 125.1, because gm Rs grew with the wider
   unit. The fourth tail unit, about 11 nV/rtHz more at ff_wcs for 1.5 uA, is not taken, since the
   four-unit tail of the first revision left the start-up cycling at fast_hot and the new start-up
   has not been run with it.

First cut, supply rejection
   At the ff_wcs crossing psrr_1k was 39.7 dB (schematic). xzero carried 6.7 mV/V of the 10.4 mV/V,
   because it was not off at lock, and with its gate held at DC the rest gave 48.7 dB. The detector
   was made 0.15 / 0.13 um (Start-up, Zero-current detector on at lock). With it ff_wcs gives
   49.2 dB and fast_hot 49.6 dB with xzero's gate held at DC.

Supply rejection at fast_low
   psrr_1k at fast_low (ff, 1.08 V, 85 C, bcs) is 40.67 dB, 0.67 dB above its limit, with 9.26 mV/V
   at vref (``python3 scripts/psrr_breakdown.py --config signoff/vitane_crossings.toml --corner
   fast_low``, extracted core). xzero plays no part (7.6 uV/V). The mirror rows give 14.3 mV/V at
   46 degrees, from the drain-voltage gap of M3 against M1 and M2, and the op-amp's rail 10.1 mV/V
   at -95 degrees, the loop's error at 1 kHz, which cancels the mirror's quadrature part. M4's row gives 1.5 mV/V and
   the trim pin 0.27 mV/V. M3 sat 0.114 V above saturation (gds 82.6 nS) against 0.209 V for M1 and
   M2 (44.7 nS), and a cascode needs 0.32 V where M3 has 0.337 V. Mirror units tried, one change
   each, at fast_low and fast_hot: 16 / 8 um over 192 um of rppd gave 45.06 and 46.70 dB, 12 / 8 um
   43.66 and 48.13 dB, 16 / 8 um over 224 um 43.93 and 48.34 dB, 16 / 8 um over 280 um 40.79 dB at
   fast_low. The wide unit lowers the saturation voltage, which M3 needs, but also lowers VSG, so vg
   rises and xzero passes more of the rail at fast_hot. The 280 um degeneration held vg where it was
   and bought nothing. The units are 16 / 8 um over 224 um (about 117 kohm, 175 mV), which leaves
   M3 0.128 V above saturation at fast_low, and vg sits 42 mV higher at lock.

Loop margin with the wider mirror
   The doubled gate capacitance on vg and the wider pair left 59.2 degrees at fast_low. A 13 pF
   Miller capacitor gave 66.0 degrees but took the loop gain at 1 kHz from 47.6 to 46.0 dB. A
   90 kohm nulling resistor (rppd 0.5 / 173 um) in place of 64 kohm gave 76.2 degrees with the gain
   kept, and is taken.

Supply rejection high at slow_cold
   After the mirror change psrr_1k at slow_cold and ss_bcs rose from 48.3 and 50.1 to about 61.6
   and 72.5 dB. This was not broken down. A partial cancellation between the mirror's drain-voltage
   gap and the op-amp's rail is the likely cause, so those figures can fall as fast as they rose,
   and the margin is judged at the corners that were broken down.

Sink-bias filter below ten times
   The filter's corner, on the kit's rppd and cap_cmim alone, is 32 kHz at tt and 26 to 40 kHz over
   the corners and crossings, only 4.8 (fast_hot) to 7.7 (slow_cold) times below the loop
   crossovers of 141 to 204 kHz. An 11 pF capacitor met ten times, but the idle run at tt then
   stopped with 'timestep too small' at the start-up's kick edge at 9.4 us. The filter stays at
   0.98 Mohm and 5 pF, with 75 to 87 degrees of margin.

Low-frequency noise over the stretch target
   In the first cut the density at fast_hot was 6.83 uV/rtHz at 10 Hz and 21.6 at 1 Hz, all
   flicker, two thirds of it from the mirror. The wider mirror units bring it to 4.95 and 15.6
   (``python3 scripts/noise_breakdown.py --corner fast_hot --frequency 10``, schematic), and the
   op-amp now carries 62 % of that power (loads 43 %, pair 19 %) and the mirror 37 % (M2 27 %). A
   chopped op-amp is the next step for the 0.1 to 10 Hz band.

Model
-----

model/ builds VREF(T) and the noise at vref from block benches that ``python3 -m model.bench``
runs at the corner (benches/model/), then simulates the whole circuit over the same temperatures
(``signoff sim signoff/vitane.toml model --corner tt,slow_cold,fast_hot``, extracted core, other
blocks as schematics).

The op-amp's servo balanced at a false point
   The op-amp bench holds out at the core's vg by driving inp from a servo. A linear servo (a VCVS
   of gain 100, then 10) balanced with inp 4.9 V above inn and out at 0 V at every temperature, a
   real solution with the input pair far out of range, which Newton found first. The servo is now
   bounded to 20 mV by a tanh, so that solution no longer exists. It moves the offset it reads by
   under 1 uV.

Many mismatch copies in one run
   Forty copies of the core and forty op-amps in one deck had not finished their first operating
   point after ten minutes, and thirty core copies alone took over three minutes, in gmin
   stepping, while one copy takes 2.2 seconds. The mismatch bench runs one core copy a run with its
   own seed (30 runs), and the 30 op-amp copies, which are small, together.

Bracket of the locked state
   The model solves for Q2's current by bisection. In one sample in 64 of the yield estimate Q1 was
   starved near zero current, so Q1's VBE less va was negative there as well as above lock and the
   bracket failed. The solver now takes the crossing at the highest current on a grid over the
   diode table, which is the locked state.

Resistors read at 0.1 V
   The resistors are read with the diodes off, at 0.1 V, where Q2 takes 16 pA at fast_hot against
   0.3 uA in R2B. A bare rppd reads 1.5e-4 higher at 0.6 V than at 0.2 V, under 0.1 mV at vref, so
   the model's agreement holds without a correction.

First-order equation 10 mV off
   VREF from 1.5 R3 (VT ln 8 / R1 + VBE / R2) at the model's VBE stands 4.0 mV (-20 C) to 10.2 mV
   (85 C) from the transistors at tt. delta-VBE carries nearly all of it: 54.66 mV at 25 C against
   VT ln 8 = 53.43 mV, 5.8 mV at vref, while M3 / M2 moves from 1.5012 to 1.4988 over temperature
   and the op-amp's offset of 71 uV adds 0.4 mV. The model takes delta-VBE, the mirror ratio and the
   offset from block benches at the same corner.

Model low above 55 C
   The model's difference from the transistors is 17 to 28 uV up to 40 C and grows above 55 C to
   its largest at 85 C, with the model low, as leakage into the loop would make it. The block
   benches hold no start-up, whose four pins carry 0.26 nA at tt and 85 C, worth about 0.03 mV, so
   that alone does not explain it. The source is not isolated.

Op-amp noise gain
   The plan referred the op-amp's noise to vref with k R3 / R1, 4.2, a quarter below the real
   gain. The model adds the op-amp's input
   noise and the short-circuit noise currents of va, vb and vref, with the mirror on and off,
   through vref = Zr k3 (vn - Za ia + Zb ib) / (k1 Za - Zb) + Zr ir. At tt Za is 19.0 kohm, Zb
   53.2 kohm and Zr 132.5 kohm, so the op-amp's gain to vref is 5.80.

Phase margin above 180 degrees
   A slip tried as a planted fault, the op-amp's nulling resistor on the load mirror's diode node
   in place of first, read 337.6 degrees of margin at tt and passed. Its loop gain has a
   right-half-plane pole, so the phase rises to +158 degrees at crossover. measure/loop.py now
   brings a margin above 180 degrees below it, with a test of such a loop, and the slip reads -22.4
   degrees at tt. It is not kept as a fault, because its loop bench's operating point at slow_cold
   fails and the fallback runs 18 minutes. sink_width_slip takes its place.
