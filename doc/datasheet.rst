################
Vitane datasheet
################

Vitane is a sub-1 V current-mode bandgap reference, hard IP on IHP SG13G2. It gives 0.600 V to an
ADC reference buffer (a 2 pF input, no DC load) from a 1.08 to 1.32 V rail, over -20 to 85 C, on
17 uA. Its start-up senses the core current, kicks the loop until the core runs, and then switches
fully off with hysteresis, so after lock it draws a few nA and injects well under 20 nA into the
loop. A 5-bit trim moves VREF in 0.5 % steps.

Every figure below names the run that made it and its view. "Extracted core" means the core
simulated as its extracted layout (Magic, capacitance only) with the op-amp, start-up and trim
switches as schematics. "Model" means the Python model in model/, built from block benches.

Design
======

Two diode-connected npn13G2 arrays at a 1:8 emitter ratio (Q1 16 units, Q2 128 units) are held
at equal voltage by a two-stage Miller op-amp. Each branch carries a PTAT current, delta-VBE over
R1, and a CTAT current, VBE over R2. A degenerated PMOS mirror copies the branch current 1.5 times
into R3, so

.. code-block:: text

   VREF = k R3 (delta-VBE / R1 + VBE / R2),   k = 1.5

.. code-block:: text

    vdd ─────┬──────────┬──────────┬──────────┐          vdd_startup ── vitane_startup ── vss_startup
            M1         M2         M3 (1.5x)  M4 (1/2)    sense on vg, ratio comparator vref : va_tap,
     vg ─────┴──────────┴──────────┴──────────┴───┬────  hold units, Schmitt trigger, kick into va
             │va        │vb        │vref      ibn │
            Q1  R2A    R1   R2B   R3 main        vitane_opamp (inp = vb, inn = va, out = vg)
          (16x) tap    │     │     │
             │   │    Q2     │    R3 trim segments ── vitane_trim ── trim4 .. trim0
            vss vss (128x)  vss    │
                        │         vss
                       vss

Every resistor is a string of short rppd units with a few percent of rsil, so that ratios and
drift match. The op-amp's tail and second stage copy the core current, so the loop has one
zero-current state, which the start-up covers. The start-up needs no current reference: it compares
vref with va_tap, a tap at 0.7 of va. While it asks for a kick it pushes a few hundred nA into va,
so that the op-amp itself lowers vg, and near zero current a limited pull-down moves vg. Nothing
holds vg against the op-amp, so when the kick ends the loop simply takes over.

Pins
====

=================  =========  ====================  ==============================================
Pin                Direction  Level                 Function
=================  =========  ====================  ==============================================
vdd                supply     1.08 to 1.32 V        rail of the core and the op-amp
vss                ground     0 V                   ground and substrate
vdd_startup        supply     tie to vdd            the start-up's rail, apart so it can be metered
vss_startup        ground     tie to vss            the start-up's ground
vref               output     0.600 V               reference, drives 2 pF, no DC load
trim4 to trim0     input      vss or vdd, static    binary code, a 1 shorts its R3 segment
=================  =========  ====================  ==============================================

Vitane has no logic. The trim pins drive the switch gates directly, so hold them at a rail.

Operating conditions
====================

=========================  ==========================  ==============================================
Condition                  Range                       Note
=========================  ==========================  ==============================================
Supply                     1.08 to 1.32 V
Temperature                -20 to 85 C
Load on vref               2 pF, no DC load            the ADC reference buffer's input
Supply ramp at power-up    10 us to 10 ms              both ends are characterised
Rail dips after lock       down to 0 V                 see Rail dips for the edges characterised
Trim code                  00000 to 11111              10000 is untrimmed
=========================  ==========================  ==============================================

.. include:: datasheet_results.rst

Start-up
========

At power-up the start-up holds its kick until the comparator sees vref clear va_tap by about
56 mV at slow_cold (records/comparator_slow_cold.csv), then lets go in one step. While the kick is on, the op-amp drives vg itself, so vref
overshoots its final value for a few microseconds as the op-amp comes out of its limit, and then
settles. Settling counts from the source reaching 1.08 V until vref stays within 1 % of its final
value. The table below comes from the startup bench of the CI run that the README names
(extracted core, other blocks as schematics).

.. include:: datasheet_startup.rst

Size anything on vref that must not see the peak for that time. On every 10 ms ramp the core locks
before the rail reaches 1.08 V, so the settling time there is 0 us.

After lock every start-up node sits at a rail and the start-up's supply current is its sense
copy and leakage. The results table gives its draw and the current it exchanges with the core's
four nets at 85 C. The startup bench also prints the largest excursion of any start-up node
beyond the start-up's rails, which the project holds to 0.1 V (startup_excursion).

Rail dips
---------

A dip of the rail after lock re-arms the kick, and vref recovers. With 1 us edges, dips to 0.9,
0.5 and 0 V for 10 and 100 us at tt, slow_cold and fast_hot all recover (``make dips``,
records/dips.csv, extracted core), in 0.2 us after a dip to 0.9 V at tt and at most 23.4 us after
100 us at 0 V at slow_cold, counted from the rail's return through 1.08 V, with no simulator stop.
During a dip to 0 V the rail falls faster than the start-up's nodes and vref's 2 pF can follow,
so their drain junctions hold them up to 0.65 V above the collapsing rail for about a
microsecond. A rail that sags to 0.95, 0.90 or 0.82 V and stays there for 20 ms at slow_cold or
ff, -20 C gives no kick and no change of state (``make sags``, records/sags.csv).

Trim
====

R3 is 185 rppd units above five binary segments of 16, 8, 4, 2 and 1 units, one unit being
0.5 % of vref. A 1 on a trim pin shorts its segment, so code c leaves 216 - c units and

.. code-block:: text

   VREF(c) = VREF(10000) x (216 - c) / 200

The table gives the transistors' vref at tt from ``make trim-sweep`` (records/trim_tt.csv,
extracted core, this revision). The transfer is monotonic at all three corners, with a mean step
of 2.97 to 2.98 mV (least 2.58, largest 3.11 mV). The range is +47.3 to +47.7 mV at 00000 and
-44.6 to -44.7 mV at 11111 from 10000 (records/trim_summary.csv).

========  ==========  ========  ==========
Code      VREF at tt  Code      VREF at tt
========  ==========  ========  ==========
00000     0.6485 V    10000     0.6008 V
00100     0.6366 V    10100     0.5889 V
01000     0.6247 V    11000     0.5769 V
01100     0.6127 V    11100     0.5650 V
01111     0.6038 V    11111     0.5561 V
========  ==========  ========  ==========

To trim, measure vref at 10000 and pick the code nearest 0.600 V by the formula above. Every
sample of the model's 1,000-sample estimate lands within 1 % after trim.

Noise
=====

The results table gives the output noise density at 10 kHz at every corner and crossing (.noise,
extracted core). At ff_wcs, the highest, 368.2 nV/rtHz in the CI run that the README names, the
largest sources are R1 (148.8), M2's degeneration (132.9), the op-amp's loads (121.9 and 117.2),
M2 (106.2) and each input-pair device (104.1), from the noise bench at ff_wcs broken down by device
on the previous revision, whose start-up alone differs (design notes, Noise and PSRR).

In the 0.1 to 10 Hz band the model's seeded 10 s record gives 145.5 uVpp at tt against the
150 uVpp stretch target, and 156.5 uVpp at fast_hot, which misses it (model, the CI run that the
README names), and the results table gives it at every corner. Flicker noise of the op-amp's loads
and pair and of the mirror's M2 branch makes it, so if your ADC averages over longer than 10 s, the
op-amp's flicker sets what you see.

Model
=====

model/ is a Python model whose code reads like the equation above, with the mirror ratios, the
op-amp's offset and input currents, and the resistors' values and drift as they come from block
benches at the same corner. ``signoff sim signoff/vitane.toml model`` runs the block benches
(diodes and resistors, the mirror against its gate, the op-amp's offset and noise, the core's
node noise currents, and at tt 30 mismatch copies), then the whole circuit over -20 to 85 C, and
prints the largest difference.

At tt on this revision's circuit (``signoff sim signoff/vitane.toml model --corner tt``) the model
stands 0.295 mV from the transistors at its worst temperature point, against the 1.5 mV of
model_agreement, and the first-order equation with delta-VBE = VT ln 8 and an ideal mirror
stands 10.4 mV away. The results table gives model_agreement at every corner. Almost all of the
first-order gap is delta-VBE itself: the diode benches give about 2.3 % more than VT ln 8 at
25 C, and the excess grows with temperature.

Mismatch and yield
------------------

From 30 mismatch copies of each block at tt the model takes its sigmas, and a seeded 1,000-sample
run of the model gives a sigma of 4.88 mV before trim, with 100 % of samples inside the window
and 100 % within 1 % after the best trim code (same run). The results table gives vref_sigma over
40 transistor samples from the CI run.

Area
====

============================  ===================  ==========================================
Block                         Area                 Source
============================  ===================  ==========================================
vitane_core, drawn            60,432 um2           489.8 by 123.4 um, layout/vitane_core.py
vitane_opamp, estimate        about 20,000 um2     10 pF and 5 pF cap_cmim (10,100 um2), gates
                                                   and rppd about 3,300 um2, times 1.5
vitane_startup, estimate      about 1,200 um2      devices about 400 um2, times 3
vitane_trim, estimate         about 600 um2        five 80 um NMOS switches
whole IP, estimate            about 0.09 mm2       sum plus 10 % for the ring and ports
============================  ===================  ==========================================

The op-amp, start-up and trim switches are not drawn, so only the core's area is measured. The
drawn core, with the npn array at the left, the resistor array in the middle and the PMOS mirror
at the right, all above a channel of Metal3 tracks:

.. figure:: vitane_core_layout.png

   vitane_core as drawn by ``make layout`` (layout/vitane_core.py), 489.8 by 123.4 um.

Rows still open
===============

Every binding row of the specification is judged in the CI run that the README names. What is
still open is in the start-up, found by the recorded runs of this revision. Keep it in mind if
your rail can dip while the chip is cold and fast.

=========================  ==============================================================
Item                       Status
=========================  ==============================================================
kick left on after a       In the comparator bench at ff, -20 C, 31 of 40 mismatch samples
re-arm at ff, -20 C        keep the kick on once re-armed near lock, with vref shifted by
                           the kick's current. Power-ups, sags and dips all end released.
stops at the kick's edges  ngspice stops with 'timestep too small' as the trigger flips in
                           4 of 41 10 ms start-ups at slow_cold, -20 C, in 1 of 8 at the
                           trim extremes, in 1 of 200 untrimmed power-ups and in 9 of 80
                           comparator samples.
200 untrimmed samples      199 of 200 lock (sigma 4.79 mV); sample 146 stops at the
                           power-up's release.
=========================  ==============================================================

signoff/pending lists each with its reason, and the design notes give the causes found.

.. include:: datasheet_plots.rst
