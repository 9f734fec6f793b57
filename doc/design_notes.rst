Design notes
============

Each entry records a failure met while designing Vitane, its cause and its fix. Figures are from
schematic simulations at the corner named.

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
   The kit's PSP model gives a white gate noise term worth about 60 % of the thermal noise,
   whatever the source impedance. Every noise budget must allow for it.

Start-up
--------

No kick from zero current
   The kit's NMOS off leakage is far above the PMOS subthreshold current, so the comparator output
   first defaulted to "released" and the start-up never kicked. The comparator now has three vref
   units against one va_tap unit, so that equal inputs count as a kick.

No kick in the cold
   A leakage stack that held ready low in the zero-current state worked at 85 C but not at -20 C,
   where the core stayed at zero current through the whole 10 ms ramp at tt. The stack was replaced
   by an NMOS with its gate on vg and its source on vref, which conducts in strong inversion in that
   state and is off at lock.

Release at a low rail
   On the 10 ms ramp the comparator resolved at a 0.62 V rail, where the op-amp cannot hold the loop,
   and the block cycled between kick and release. A PMOS with its gate on va now feeds the pull-up of
   ready, so the release waits until the rail clears va by a PMOS threshold. The start-up gained the
   va port for it.

Abrupt release
   With a hard release the op-amp's output stage threw vg to the rail and the core fell back toward
   zero current. The Schmitt trigger's pull-down runs through a limiter whose gate is on va_tap.

Gate tunnelling
   NMOS gate leakage is about 1 nA/um2 at tt and 1.2 V and about 8 nA/um2 at fast_hot. A 0.15/20 um
   limiter gated by ready made the draw 27 nA at fast_hot. The limiter is 0.15/4 um on va_tap.

Long channel in one piece
   A single 180 um M5 channel threw its gate charge onto the comparator tail in transient and drove it
   to -2.6 V. M5 is eight segments with about 100 fF on the tail.

M5 too strong
   At 1/300 of a core unit M5 carried about 24 nA, because it has no source degeneration, and the
   draw was 36 nA. It is 1/600 of a unit in W/L.

MIM cap on the kick gate
   With a cap_cmim on the kick gate the zero-rail operating point at ss, 85 C did not converge. The
   kick gate's capacitance is an NMOS gate.

HBT self-heating
   With the kit's default selft=1 the idle transient stopped with 'timestep too small' in Q2 during
   the ramp, at zero current. Self-heating is off in the core, where a unit carries under 0.1 uA.

Timestep too small at the kick's edges
   ngspice stops with 'timestep too small', blamed on Q1, at the kick's or the release's edge. The
   same stop appears with the npn13G2 replaced by a plain diode and the rppd strings by plain
   resistors, so neither model is the cause. Whether a run stops changes with the order in which the
   OSDI models are loaded and with small changes anywhere in the start-up, so it is a numerical
   knife edge rather than a circuit fault. It depends on the step that ngspice brings into the edge.
   A maximum step of 5 us stopped most 10 ms ramps, 0.1 us stopped a third of the idle mismatch
   samples, and 50 ns passed them. The idle bench and the 10 us ramp run at 50 ns at most and the
   10 ms ramp at 1 us, which costs about 70 s a run. The 10 ms cases that still stop are listed in
   signoff/pending. The cause is not found yet.

Benches
-------

Operating point of the small-signal benches
   Without a starting guess the noise bench's operating point ran for over 16 minutes in gmin
   stepping. benches/nodeset.spice guides Newton to the locked state, and every small-signal bench
   still checks that vref lies in its window before it measures.

Noise input source
   ngspice aborted the noise analysis with 'too many iterations' when the input source had no ac
   value. The supply source carries ac 1 in the noise bench.

Stopped transients
   When a transient aborts, meas reads the empty window as zero, so a stopped idle run printed a
   supply current of 0 uA, which meets its row. The idle and startup benches refuse a run that ended
   early.

Noise and PSRR
--------------

The breakdowns below come from ``scripts/noise_breakdown.py`` and ``scripts/psrr_breakdown.py``
on the schematic. The noise script runs the noise bench's deck with a one-point summary and sorts
``print all`` by device, taking each device's total and splitting it into flicker, white (channel
thermal, shot, resistor thermal), induced gate noise (PSP igig) and gate current. The supply script
feeds each vdd connection (each mirror row, the op-amp, the trim pin's pull-up, the start-up rail)
through its own zero-volt source and injects 1 V at 1 kHz on one at a time. It also holds the gate
of the start-up's xzero at DC through 1 Gohm and 1 F, so that xzero's share is the difference.

First cut, noise at 10 kHz
   At fast_hot the total is 421 nV/rtHz, 26 % of the power flicker (``python3
   scripts/noise_breakdown.py --corner fast_hot``, schematic). The ff_wcs crossing gives 446.

   ===================== ======= ======= ======= ======= =====
   device                 fast_hot (nV/rtHz)                ff_wcs
   --------------------- --------------------------------- -----
   \                      total   flicker white   gate    total
   ===================== ======= ======= ======= ======= =====
   M2 (2 units)           206     150     128     60      214
   op-amp load, each      141     74      106     56      148
   R1                     136     6       136     0       148
   op-amp pair, each      122     48      95      60      126
   M3 (3 units)           107     78      67      31      112
   M2 degeneration        94      5       94      0       107
   Q1                     76      1       76      0       82
   M1 (2 units)           75      54      46      22      78
   Q2                     68      0       68      0       73
   R2B                    70      3       70      0       76
   M3 degeneration        49      2       49      0       56
   R3                     48      6       47      0       52
   ===================== ======= ======= ======= ======= =====

   The mirror and its degeneration give 39 % of the power, the op-amp 38 %, the core's resistors
   and diodes 22 %. M2 weighs most because its noise current reaches vref with 1.6 k R3 against
   0.6 k R3 for M1. Gate noise is a quarter of the pair's power and a sixth of the load's.

First cut, noise at 10 Hz and 1 Hz
   At fast_hot the density is 6.83 uV/rtHz at 10 Hz and 21.6 uV/rtHz at 1 Hz, all of it flicker.
   M2 gives 48 % of that power, M3 13 %, M1 6 %, the op-amp loads 23 % and the pair 10 %, so the
   mirror carries two thirds.

First cut, PSRR at 1 kHz
   At the ff_wcs crossing the probe deck gives 39.7 dB (``python3 scripts/psrr_breakdown.py
   --config signoff/vitane_crossings.toml --corner ff_wcs``, schematic). xzero carries 6.7 mV/V
   of the 10.4 mV/V, and with its gate held at DC the rest is 3.7 mV/V, 48.7 dB. The rest splits,
   in phase with vref, into the mirror's drain-voltage gap (M3 against M1 and M2, 2.6 mV/V), the
   trim pin's pull-up to vdd through the bit 4 switch (1.2 mV/V), the M4 row that feeds ibn
   (1.0 mV/V), the op-amp's own rail (-1.3 mV/V) and the start-up rail (0.1 mV/V). The op-amp's
   rail and the mirror rows each carry about 13.5 mV/V in quadrature, the loop's error at 1 kHz,
   which cancels between them. At fast_hot the figure is 42.1 dB with 4.3 mV/V from xzero.

Noise fix
   The mirror units are 8 / 8 um with 192 um of rppd degeneration (about 100 kohm, 150 mV) in place
   of 4 / 8 um with 96 um. The wider unit runs nearer weak inversion, so the gate voltage stays within
   21 mV of the first cut's at every corner and the start-up's sense copy sees the same VSG, while
   the degeneration lowers gm and the doubled area lowers flicker. On a unit bench at 1.5 uA the
   unit's noise current falls to 0.6 of its power at 10 kHz and 0.3 at 10 Hz. noise_10k falls from
   421 to 383 nV/rtHz at fast_hot and from 446 to 405 at ff_wcs (schematic), which misses the
   360 target and, at ff_wcs, the 400 limit.

   A degenerated op-amp load was weighed and not taken, because within the 0.53 V of load headroom
   at slow_cold the resistor's own noise is about that of a MOS load.

   An op-amp tail of four bias units, with loads twice as wide and a 16 pF Miller capacitor, gave 355
   at fast_hot and 376 at ff_wcs for 3 uA more (20.0 uA at tt). It is not taken, because the start-up
   then never releases at fast_hot: after the 10 us ramp the idle run ends with vref at 0.807 V, 61.5
   uA from the supply and 20 uA injected by the start-up. With the first cut's op-amp the same core
   locks there (0.5991 V, 18.5 uA). The four-unit tail also made the small-signal benches' operating
   point depend on the vg guess within 10 mV at slow_cold and ss_bcs.

   A 1:1 mirror (four units each for M1, M2 and M3 at 1.15 uA, R1 43 and R2 353 units) with that tail
   gave 352 nV/rtHz at ff_wcs, with the same operating-point trouble. It is not taken either.

Sink-bias filter
   The filter stays at 0.98 Mohm and 5 pF. Its corner, measured on the kit's rppd and cap_cmim alone,
   is 32 kHz at tt and 26 to 40 kHz over the corners and crossings, so it sits only 4.8 (fast_hot) to
   7.7 (slow_cold) times below the loop crossovers of 141 to 204 kHz, not ten. An 11 pF capacitor
   (86 x 86 um, 12 to 18 kHz, ratio 10.6 or more) met the ratio, but the idle run at tt then stopped
   with 'timestep too small' at the start-up's kick edge at 9.4 us, where the 5 pF filter locks. The
   margins are 75 to 87 degrees with the 5 pF filter.

Supply rejection
   The design above keeps the first cut's paths. With xzero's gate held at DC, ff_wcs gives 49.2 dB and
   fast_hot 49.6 dB.
   At fast_low (ff, 1.08 V, 85 C, bcs) xzero plays no part, and the 40.6 dB there comes from the
   mirror's drain-voltage gap, M3 against M1 and M2 (9.9 mV/V in phase with vref, 14.3 mV/V in all),
   less 0.9 mV/V from the op-amp's rail. The 43 dB target is missed there, at fast_hot (41.7 dB, 4.3
   mV/V of it from xzero in the first cut) and at ff_wcs (40.5 dB).

Low-frequency noise
   At fast_hot the density is now 4.95 uV/rtHz at 10 Hz and 15.6 uV/rtHz at 1 Hz, all of it flicker,
   against 6.83 and 21.6 in the first cut (``python3 scripts/noise_breakdown.py --corner fast_hot
   --frequency 10``, schematic, with the 11 pF filter, which does not move it). The op-amp now carries 62 % of that power (loads 43 %, pair
   19 %) and the mirror 37 % (M2 27 %, M3 7 %, M1 4 %), so the chopped op-amp is the next step for the
   0.1 to 10 Hz band.

Figures of this revision
   Schematic, ``signoff sim signoff/vitane.toml BENCH --corner C`` and the same with
   signoff/vitane_crossings.toml for the crossings.

   ========= ========= ======== ====== ======== ======= =======
   corner    noise_10k psrr_1k  margin drift    vref    idd
   \         nV/rtHz   dB       deg    ppm/C    V       uA
   ========= ========= ======== ====== ======== ======= =======
   tt        355       51.0     81     20.1     0.6007  16.9
   slow_cold 331       48.3     87     27.0     0.6027  15.6
   fast_hot  383       41.7     76     13.9     0.5991  18.5
   ff_wcs    407       40.5     84     45.3     0.6059  15.9
   ss_bcs    312       50.1     stop   stop     0.5980  18.0
   fast_low  383       40.6     75     6.0      0.5978  18.3
   ========= ========= ======== ====== ======== ======= =======

   At ss_bcs the loop and drift benches' operating points do not converge from their guess (stopped
   after 2 minutes in gmin and source stepping).
