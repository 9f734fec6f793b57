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

Trim sweep by operating point
   A first trim sweep solved one operating point per code. At slow_cold, code 11011 read 3.2 mV
   above code 11010, a false reversal. Its operating point had failed gmin and source stepping, and
   ngspice's transient fallback stopped with the op-amp's inputs still 0.4 mV apart. The sweep and
   the untrimmed mismatch run now step the code in one transient after a supply ramp, and
   scripts/records.py marks a run whose log shows a numerical stop as failed.

Layout
------

layout/vitane_core.py draws the core with gdstk and writes build/layout/vitane_core.gds. It reads
every unit count and size from ip/vitane_core.py, so a change there moves the layout. The kit's
npn13G2 comes from sg13g2_pr.gds, and the rppd, rsil and PMOS cells from the kit's PCells through
layout/pcells.py, one at a time. `make layout` draws the GDS and its picture
(doc/vitane_core_layout.png is a copy of it) and writes the netlist that signoff simulates.

.. image:: vitane_core_layout.png

Floorplan, from left to right, above a channel of Metal3 tracks that carries every net and the
port labels at its left end:

================  ========================================================================
Block             Arrangement
================  ========================================================================
npn array         14 x 14 npn13G2 at 7.0 x 7.4 um: 12 x 12 active units in a ring of 52
                  dummies. Q1's 16 units sit on rows and columns 1, 4, 7 and 10 of the 12,
                  so their centroid is the array's. Emitters on Metal3 rows, anodes on Metal4.
rppd array        26 rows of 0.5 x 1 um units at 0.8 x 2.2 um: 35 column pairs, each a string
                  that runs up one column and down the next, spread over the array in
                  proportion to each resistor's units (R1, R2A, R2B, R3 and the five trim
                  segments), two dummy columns at each end and a dummy row above and below.
rsil sections     the rsil part of each resistor, cut into equal segments under 55 um
PMOS mirror       m1 m2 m3 m3 m4 m3 m2 m1 between two dummies in one well, with the 96 um
                  degeneration resistors in rows below, dummies at both ends
================  ========================================================================

Dummies are tied: npn dummies have base, collector and emitter on vss, rppd dummies are joined to
vss, PMOS dummies to vdd. Each npn13G2's pSD ring carries a row of contacts on both sides into its
emitter row, and ptap strips run above and below the npn array, above the rppd array and the rsil
sections and under the mirror's resistors. An ntap strip ties the mirror's well.

Three odd unit counts (m3 has 3, m4 has 1) can't all share one centroid in a row. M1 and M2 share
the array's centre exactly, M3's lies a sixth of a pitch to one side of it and M4's half a pitch to
the other side.

Results, from the extracted layout, `signoff run signoff/vitane_core.toml -j 2` (about 25 s):

=========================  ==========================================================
Item                       Result
=========================  ==========================================================
size                       361.8 x 123.4 um, 44,639 um2
DRC (kit's KLayout deck)   0 errors; density and antenna rules not run
LVS (Magic and Netgen)     match, 13 ports, 2,195 devices before merging
wiring                     2,089 fF kept of Magic's 2,818 fF (layout/extracted.py)
mirror_ratio               7.976 (slow_cold) to 7.992 (fast_hot), limit 7.92 to 8.08
layout/rules.py            0 violations, farthest N+ 1.73 um from a tie
=========================  ==========================================================

mirror_ratio is the core's supply current over M4's current with M4 wired as the mirror's diode
through 10 kohm into 330 kohm (benches/core_alone.sp). The eight units must carry equal currents
within 1 %, because the M3 to M1 ratio sets VREF directly and a 1 % error is 6 mV, a third of the
18 mV that vref_corners allows either side. The figure is the same on the schematic (7.987 at tt,
`signoff sim signoff/vitane_core.toml core_alone --schematic`), because Magic's extraction holds no
wire resistance.

signoff/vitane.toml simulates the same extracted core in every bench, and ip/vitane.spice and the
loop bench no longer carry the core's estimated wire loads; the extracted core puts 153 fF on vg
against the 40 fF estimate. The idle bench at tt (`signoff sim signoff/vitane.toml idle --corner
tt`) gives 0.60069 V and 16.91 uA on the extracted core against 0.60072 V and 16.91 uA on the
schematic, and takes about 70 s a run against 30 s. On the extracted core at tt, noise_10k is
396.4 nV/rtHz and the loop crosses over at 243 kHz with 83.2 degrees of margin. Without the wire
loads the schematic run at tt, 85 C stops with 'timestep too small' in Q1 at 8.8 us, so schematic
runs of the top level are no longer a reference for transients.

A trial copy with 1.5 um rppd units, four M3 units and 70 R1 units drew a layout that passed DRC
and LVS with no change to the script.

layout/rules.py measures two rules of the kit on the GDS: every part of an N+ area outside a well
within 20 um of a contacted pSD tie (LU.b), and the space beside a wide line (0.22 um on Metal1
wider than 0.3 um, 0.24 um on Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um
where width and run pass 10 um, 5 um on TopMetal2 wider than 5 um over a run above 50 um). `make
rules` runs it, and it fails on a missing, garbled or empty layout and on any diagonal metal edge,
which it can't measure. The kit's own LU.b covers only transistors' N+, so the npn collectors are
checked by this script alone. The planted fault npn_ring_untied removes the contacts from the npn
rings, which leaves the middle rows 50 um from a tie, and the script reports it.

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
   capacitor under 1 fF, and the operating point takes 1.7 s. That keeps 74 % of the capacitance
   and at least 95 % on every port net (vg 153 of 158 fF). An idle run at tt took 68 s at 1 fF,
   69 s with no capacitors and about twice as long at 0.1 fF. The script also leaves out the 648
   dummies whose terminals all lie on one net, as LVS does. signoff simulates that netlist in both
   configurations.

Self-heating in the extracted core
   Magic writes each npn13G2 without the schematic's selft=0, so the kit's self-heating came back.
   The idle transient at tt, 85 C printed 'temperature limiting function received NaN' and was
   stopped unfinished after 8 minutes. layout/extracted.py gives every npn13G2 selft=0, as the
   schematic has it.
