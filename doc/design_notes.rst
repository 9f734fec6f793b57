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

The start-up senses the core current with a long PMOS on vg, compares vref with va_tap, and pulls
vg down through a weak kick until the comparator sees the core running. A Schmitt trigger turns the
comparator's slow output into one release, hold units give the comparator its hysteresis, and a
soft gate lets the kick go over microseconds. The figures below are from the schematic.

No kick from zero current
   The kit's NMOS off leakage is far above the PMOS subthreshold current, so the comparator output
   first defaulted to "released" and the start-up never kicked. The comparator now has three vref
   units against one va_tap unit, so that equal inputs count as a kick.

No kick in the cold
   A leakage stack that held ready low in the zero-current state worked at 85 C but not at -20 C,
   where the core stayed at zero current through the whole 10 ms ramp at tt. The stack was replaced
   by an NMOS with its gate on vg and its source on vref, which conducts in strong inversion in that
   state.

Zero-current detector on at lock
   That NMOS was 0.3 / 8 um. With vref under its source its threshold is only 0.16 V at fast_hot,
   while vg - vref is +0.074 V at lock, so it carried 1.3 nA into vref and passed supply ripple to it.
   The detector is now 0.15 / 0.13 um, whose halo raises the threshold to 0.40 V at fast_hot, under
   a 0.15 / 16 um limiter that keeps it from kicking again on the dip of vref after a release. The
   margin below is the model's threshold less VGS at lock, from the idle bench.

Kick against the op-amp
   The first kick was a 1 mA stack. It held vg at 2 mV, so vref followed the rail while it was on
   (0.72 V at a 0.90 V rail, 1.15 V at fast_hot), and on release the op-amp, wound up against it,
   threw vg to the rail. The kick is now a 0.15 / 8 um device over a 0.15 / 0.13 um one and sinks
   about 2 uA, a twentieth of what the op-amp's 8 / 4 um output PMOS sources. In the zero-current
   state the op-amp has no tail current and its output PMOS is off, so 2 uA is enough to start the
   core, and once the op-amp has headroom it holds vg against the kick. A kick of 20 uA still held
   vref at 0.675 V at fast_hot and the release then dropped the core back to a kick. With the short
   device under the kick, the start-up exchanges 0.13 nA with vg at fast_hot, against 1.55 nA with
   the first cut's stack in the same bench.

Abrupt release
   A release within nanoseconds threw vg up through the op-amp's Miller capacitor and the core fell
   back towards zero current. The kick's gate, kick_soft, is the release inverted through limiters
   whose gates sit on vref and va_tap, with 0.6 pF, so the kick lets go over one to a few
   microseconds. The limiters' gates are on core nets so that none tunnels at lock.

Release at a low rail
   On the 10 ms ramp the comparator resolved at a 0.62 V rail, where the op-amp cannot hold the loop,
   and the block cycled between kick and release. A PMOS with its gate on va feeds the pull-up of
   ready, so the release waits until the rail clears va by a PMOS threshold. That gate is too soft
   for the 2 uA kick. On the 10 ms ramp at fast_hot, -20 C, the comparator releases at a 0.65 V
   rail with vref at 0.42 V and va_tap at 0.38 V, the core falls back and the start-up kicks again
   until the run stops at a 0.73 V rail. At slow_cold, -20 C, it releases at a 0.54 V rail with the
   core near zero current, and the kick, whose gate is left at 0.52 V, cannot restart the core until
   ready falls again at 7.0 ms, where the run stops. The release needs a rail condition that holds
   the kick until the loop can lock, about 0.85 V. That is the next step, and the three 10 ms runs
   at -20 C stay unmet until it is made.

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

MIM cap on the kick gate
   A cap_cmim on the kick gate once kept the zero-rail operating point at ss, 85 C from converging,
   so the gate carried NMOS gate capacitance. The trigger's output now carries a 12 x 12 um MIM cap
   and the idle run at slow_cold, 85 C starts from the zero rail without trouble.

HBT self-heating
   With the kit's default selft=1 the idle transient stopped with 'timestep too small' in Q2 during
   the ramp, at zero current. Self-heating is off in the core, where a unit carries under 0.1 uA.

Timestep too small at the release (not solved)
   ngspice stops with 'timestep too small', blamed on Q1, at the release's edge. The core is quiet
   at that instant. Only the trigger, the release inverter and the hold units move, with ready
   creeping through the trigger's threshold. In the first cut the 1 mA kick then began to let go of
   vg, which it held at 2 mV. With the 2 uA kick and the soft gate the core is locked when the
   release comes, and the 10 us ramps and the nominal idle runs pass at every corner, but 7 of 40
   idle mismatch samples at tt still stop at 22 to 23 us, as the trigger flips. Single samples ran
   through when the hold units or the soft gate were held still, when the trigger's feedback NMOS
   was removed or when the last four nodes without capacitance got 15 fF each, yet that last
   change stopped 8 of another 40. A plain inverter in place of the trigger stopped too. So the
   stop follows the release's edge, not any one node, and it is not fixed. No simulator setting
   was changed. The 10 ms ramps at -20 C stop in the same way while the rail is still too low for
   lock, where the start-up cycles between kick and release (next entry).

Injection measured as a net current
   startup_inject was ground current less supply current, so the kick's 1.87 nA from vg and the
   detector's 1.33 nA into vref cancelled to 0.16 nA. The idle bench now wires the blocks as in the
   top level with a 0 V meter on each of the start-up's four core pins and adds the magnitudes.
   The first cut reads 2.98 nA in it at fast_hot, with a detector margin of 0.084 V.

10 ms runs ended mid-ramp
   The start-up bench stopped at ramp x min(1.08/vdd, 1) + 400 us, so at fast_hot it read the
   final vref at a 1.13 V rail. It now runs to the end of the ramp plus 400 us.

Start-up figures
   All from the schematic, at the commit that adds this entry. Idle figures come from
   ``signoff sim signoff/vitane.toml idle --samples 0`` (10 us ramp, read at 350 to 400 us), the
   crossings from the same bench with the crossings configuration, and the margin is the model's
   threshold of the zero-current detector less its VGS at lock.

   =====================  ========  =========  ===========  ========  =========  =========
   corner                 vref (V)  draw (nA)  inject (nA)  VGS (V)   Vth (V)    margin (V)
   =====================  ========  =========  ===========  ========  =========  =========
   tt, 27 C               0.6007    6.00       0.18         -0.099    0.507      0.606
   tt, 85 C               0.6010    5.66       0.19         -0.091    0.482      0.573
   slow_cold, -20 C       0.6030    5.10       0.08         -0.001    0.575      0.575
   slow_cold, 85 C        0.6042    4.55       0.09         -0.168    0.551      0.719
   fast_hot, 85 C         0.5988    8.28       0.36         +0.074    0.404      0.330
   ff_wcs, 85 C           0.6056    7.72       0.35         +0.086    0.404      0.318
   fast_low, 85 C         0.5975    7.77       0.18         -0.165    0.404      0.569
   ss_bcs, -20 C          stop      n/a        n/a          n/a       n/a        n/a
   =====================  ========  =========  ===========  ========  =========  =========

   Start-up figures come from ``signoff sim signoff/vitane.toml startup --corner
   tt,slow_cold,fast_hot --at ramp_us=10,10000`` and, for fast_low, the crossings configuration.
   Settling counts from the source crossing 1.08 V. Peaks are over the whole run, the supply current
   summed over both rails.

   =======================  ============  ===========  ==============  ================
   run                      ramp          settle (us)  peak vref (V)   peak supply (uA)
   =======================  ============  ===========  ==============  ================
   tt, -20 C                10 us         15.6         0.622           41.4
   tt, 85 C                 10 us         16.2         0.661           36.5
   slow_cold, -20 C         10 us         29.0         0.614           28.1
   slow_cold, 85 C          10 us         26.7         0.611           24.0
   fast_hot, -20 C          10 us         11.6         0.656           61.6
   fast_hot, 85 C           10 us         12.7         0.732           58.0
   fast_low                 10 us         12.7         0.726           34.4
   tt, -20 C                10 ms         stop         n/a             n/a
   tt, 85 C                 10 ms         0            0.601           16.9
   slow_cold, -20 C         10 ms         stop         n/a             n/a
   slow_cold, 85 C          10 ms         0            0.604           15.6
   fast_hot, -20 C          10 ms         stop         n/a             n/a
   fast_hot, 85 C           10 ms         0            0.599           18.5
   =======================  ============  ===========  ==============  ================

   The ss_bcs idle run stopped at 35.6 us, at the release. The three 10 ms runs at -20 C stopped
   at 4.84 ms (tt, 0.58 V rail), 7.08 ms (slow_cold, 0.76 V) and 5.54 ms (fast_hot, 0.73 V).
   On the 10 ms ramps that finish, the core locks before the rail reaches 1.08 V, so the peaks are
   the locked values. Mismatch at tt over 40 fixed seeds
   (``signoff sim signoff/vitane.toml idle --corner tt --samples 40``): 33 runs finish, with a vref
   sigma of 5.66 mV (0.5901 to 0.6166 V), and 7 stop at the release, so vref_sigma is not met.

Rail dips
   ``make dips`` drops both rails, through the start-up bench's 10 ohm, to 0.9, 0.5 or 0 V for
   10 or 100 us with 1 us edges, 300 us after a 10 us ramp, and writes records/dips.csv. Recovery
   counts from the rail's return through 1.08 V until vref stays within 1 % of its final value. Of
   18 runs, 15 recover in 16.2 us or less and return to the value before the dip within 1 uV. A dip
   to 0.9 V never disturbs the reference beyond 1 % (0 to 1.1 us). Three runs stop with 'timestep
   too small' on the restart: tt and slow_cold after 100 us at 0 V, and fast_hot after 10 us at
   0.5 V. They are the release's stop above and stay unmet.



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
