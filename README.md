# Vitane

Vitane is a sub-1 V fractional current-mode bandgap reference, hard IP on IHP SG13G2 for a wearable
biopotential-recording chip. It gives 0.600 V to the channel ADC's reference buffer (a 2 pF load)
from a 1.08 to 1.32 V rail, over -20 to 85 C, on at most 22 uA. Its start-up senses the core's
current, kicks the loop, and then switches fully off with hysteresis.

## Design

Two diode-connected npn13G2 branches at a 1:8 emitter ratio (16 and 128 instances) are held at equal
voltage by a two-stage Miller op-amp with an NMOS input pair. Each branch carries a PTAT current set by
delta-VBE across R1 and a CTAT current set by VBE across R2. A degenerated PMOS mirror copies the branch
current 1.5 times into R3, so

    VREF = 1.5 R3 (VT ln 8 / R1 + VBE / R2)

Every resistor is a string of short rppd units with a few percent of rsil in series, so that each
pair has near-zero drift and all ratios match. The op-amp's tail and second stage are copies of the
core current (through M4 and ibn), so the loop has one zero-current state. The start-up covers it and
the false state with the diodes off. A long PMOS on vg senses the core current and is the tail of a
comparator of vref against va_tap, a tap at 0.7 of va, so the decision needs no current reference.
While the comparator asks for a kick, the start-up pushes a few hundred nA into va, the op-amp's
inverting input, so that the op-amp itself lowers vg, and near zero current, where the op-amp has no
tail, a limited pull-down from vg into vref moves vg. Nothing holds vg against the op-amp, so the
release is a step of about 15 mV on vref and the loop takes over at once. A Schmitt trigger makes
one release, hold units give the comparator its hysteresis, and after lock every start-up node sits
at a rail with its pull-ups and pull-downs off.

```
 vdd ─────┬──────────┬──────────┬──────────┐            vdd_startup ── vitane_startup ── vss_startup
         M1         M2         M3 (1.5x)  M4 (1/2)      M5 sense, ratio comparator vref : va_tap,
  vg ─────┴──────────┴──────────┴──────────┴───┬──────  hold units, Schmitt trigger, kick into va
          │va        │vb        │vref      ibn │
         Q1  R2A    R1   R2B   R3 main        vitane_opamp (inp = vb, inn = va, out = vg)
       (16x) tap    │     │     │             tail = 3 x ibn, second-stage sink = 1 x ibn
          │   │    Q2     │    R3 trim segments ── vitane_trim, 5 NMOS switches ── trim4..trim0
         vss vss (128x)  vss    │
                     │         vss
                    vss
```

| block | file | contents |
|---|---|---|
| vitane_core | ip/vitane_core.spice, typed out by ip/vitane_core.py; drawn by layout/vitane_core.py | Q1, Q2, R1, R2A with the va_tap tap, R2B, R3 and five binary trim segments, M1 to M4 as eight 16/8 um PMOS units over 224 um of rppd degeneration |
| vitane_opamp | ip/vitane_opamp.spice | NMOS pair 60/8 um on three bias units over a 24/8 um PMOS mirror, PMOS second stage, bias diode fed by ibn, filtered sink bias, 10 pF Miller cap with a 90 kohm nulling resistor |
| vitane_startup | ip/vitane_startup.spice | sense PMOS, ratio comparator with switched hold units, gain stage, zero-current detector and kick hold, Schmitt trigger, a current into va and a pull-down on vg |
| vitane_trim | ip/vitane_trim.spice | five NMOS switches across the trim segments |
| vitane | ip/vitane.spice | top level, wiring only |

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | rail |
| vss | ground | 0 V | ground and substrate |
| vdd_startup, vss_startup | supply | tie to vdd and vss | the start-up's own rails, so that its current can be metered |
| vref | output | 0.600 V | reference, drives 2 pF and no DC load |
| trim4 to trim0 | input, static | vss or vdd | binary code, a 1 shorts its segment, 10000 is untrimmed, 00000 the highest (+48 mV), 11111 the lowest (-45 mV) |

Vitane has no synthesised logic. The trim pins drive the switch gates directly, so the
specification's logic items (self-checking bench, reset test, OpenROAD flow and logic fault) have
nothing to judge.

## Layout

The core is drawn by layout/vitane_core.py with gdstk: the 144 npn13G2 as a 12 by 12 array with Q1's
16 in common centroid and a ring of dummies, the resistor units interleaved in one array with dummies
at both ends, and the PMOS mirror units in common centroid between dummies. It measures 489.8 by
123.4 um (60,432 um2). The op-amp, start-up and trim switches are not drawn yet and are simulated as
schematics.

![Vitane core layout](doc/vitane_core_layout.png)

layout/vitane_core.py reads every unit count and size from ip/vitane_core.py, so a change there
moves the layout. The npn13G2 comes from the kit's sg13g2_pr.gds, and the rppd, rsil and PMOS cells
from the kit's PCells through layout/pcells.py. `make layout` draws build/layout/vitane_core.gds and
its picture and writes the netlist that signoff simulates, and `make layout-picture` copies the
picture to doc/vitane_core_layout.png. A trial copy with 1.5 um rppd units, four M3 units and 70 R1
units drew a layout that passed DRC and LVS with no change to the script.

From left to right, above a channel of Metal3 tracks that carries every net and the port labels at
its left end:

| block | arrangement |
|---|---|
| npn array | 14 x 14 npn13G2 at 7.0 x 7.4 um: 12 x 12 active units in a ring of 52 dummies. Q1's 16 units sit on rows and columns 1, 4, 7 and 10 of the 12, so their centroid is the array's. Emitters on Metal3 rows, anodes on Metal4. |
| rppd array | 26 rows of 0.5 x 1 um units at 0.8 x 2.2 um: 35 column pairs, each a string that runs up one column and down the next, spread over the array in proportion to each resistor's units (R1, R2A, R2B, R3 and the five trim segments), two dummy columns at each end and a dummy row above and below |
| rsil sections | the rsil part of each resistor, cut into equal segments under 55 um |
| PMOS mirror | m1 m2 m3 m3 m4 m3 m2 m1 between two dummies in one well, with the 224 um degeneration resistors in rows below, dummies at both ends |

Dummies are tied: npn dummies have base, collector and emitter on vss, rppd dummies are joined to
vss, PMOS dummies to vdd. Each npn13G2's pSD ring carries a row of contacts on both sides into its
emitter row, and ptap strips run above and below the npn array, above the rppd array and the rsil
sections and under the mirror's resistors. An ntap strip ties the mirror's well. Three odd unit
counts (m3 has 3, m4 has 1) can't all share one centroid in a row. M1 and M2 share the array's
centre exactly, M3's lies a sixth of a pitch to one side of it and M4's half a pitch to the other
side.

signoff/vitane_core.toml judges the drawn core on its extracted layout:

<!-- begin results: vitane_core checks -->
<!-- Generated by doc/results_table.py (make tables) from build/signoff/vitane_core/report.json. Do not edit. -->
| check | status | result |
|---|---|---|
| drc | pass | vitane_core: no violation; note: density rules run only on cells with density = true; note: antenna rules are not run |
| lvs | pass | vitane_core: 1501 devices and 13 ports match; vitane_core/port_order: as the configuration's ports |
| pex | pass | vitane_core: 2759 fF and 63 resistors of wiring in build/signoff/vitane_core/netlists/vitane_core.spice |
| spec | pass | mirror_ratio: 7.9834 (at least 7.92, at most 8.08) at slow_cold; 3 values from 7.9834 to 7.9904; corners: tt, slow_cold, fast_hot; note: mismatch was not simulated |
| faults | pass | npn_ring_untied: the command exited with 2 and printed 'fail LU.b' |
| figures | | vitane_core.area_um2 = 60431.5; vitane_core.wiring_fF = 2759.03; spec.mirror_ratio = 7.9834 |

From `signoff run signoff/vitane_core.toml`, written 2026-12-26 16:18 UTC, on the extracted layout.
<!-- end results: vitane_core checks -->

<!-- begin results: vitane_core -->
<!-- Generated by doc/results_table.py (make tables) from signoff/vitane_core.toml and build/signoff/vitane_core/spec/values.csv. Do not edit. -->
| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| mirror_ratio | 7.92 to 8.08 | 7.99 | 7.983 | 7.99 | extracted layout | met |

From `signoff run signoff/vitane_core.toml`, values written 2026-12-26 16:18 UTC. Every measured value is within its limit.
<!-- end results: vitane_core -->

mirror_ratio is the core's supply current over M4's current with M4 wired as the mirror's diode
through 10 kohm into 330 kohm (benches/core_alone.sp). The eight units must carry equal currents
within 1 %, because the M3 to M1 ratio sets VREF directly and a 1 % error is 6 mV, a third of the
18 mV that vref_corners allows either side. The schematic gives the same ratio (7.987 at tt,
`signoff sim signoff/vitane_core.toml core_alone --schematic`), because Magic's extraction holds no
wire resistance. layout/rules.py (`make rules`) measures two rules of the kit on the
GDS: every part of an N+ area outside a well within 20 um of a contacted pSD tie (LU.b), and the
space beside a wide line (0.22 um on Metal1 wider than 0.3 um, 0.24 um on Metal2 to Metal5 wider
than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, 5 um on TopMetal2 wider
than 5 um over a run above 50 um). It fails on a missing, garbled or empty layout and on any
diagonal metal edge, which it can't measure. The kit's own LU.b covers only transistors' N+, so
the npn collectors are checked by this script alone, and on this layout their farthest N+ lies
1.73 um from a tie (`make rules`).

## Results

Every figure in the tables below comes from one run of `.ci/run` (that is, `make check`) on a fresh
clone of this revision with an empty HOME, and the tables are written from that run's values by
`make tables`. The core is simulated as its extracted layout (Magic's netlist, capacitance only,
written by layout/extracted.py) and the op-amp, start-up and trim switches as schematics, so the
view of every row is "extracted core", except model_agreement and noise_0p1_10hz, which come from
the Python model's command bench against the same circuit. The locked corners are tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). The
datasheet, doc/datasheet.rst, gives the full tables.

<!-- begin results: vitane -->
<!-- Generated by doc/results_table.py (make tables) from signoff/vitane.toml, signoff/vitane.limits.toml and build/signoff/vitane/spec/values.csv. Do not edit. -->
| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| vref_typical | 0.594 to 0.606 V | 0.6008 |  |  | extracted core | met |
| vref_corners | 0.582 to 0.618 V | 0.6008 | 0.6026 | 0.5991 | extracted core | met |
| settle_ramp_10us, -20 C | at most 100 us | 15.48 | 26.38 | 8.75 | extracted core | met |
| settle_ramp_10us, 85 C | at most 100 us | 11.39 | 18.91 | 6.81 | extracted core | met |
| settle_ramp_10ms, -20 C | at most 100 us | 0 | 0 | 0 | extracted core | met |
| settle_ramp_10ms, 85 C | at most 100 us | 0 | 0 | 0 | extracted core | met |
| startup_draw, 85 C | at most 20 nA | 5.081 | 3.778 | 9.814 | extracted core | met |
| startup_inject, 85 C | at most 20 nA | 0.1782 | 0.07395 | 0.3663 | extracted core | met |
| loop_phase_margin | at least 45 deg | 85.34 | 88.66 | 77.49 | extracted core | met |
| noise_10k | at most 400 nV/rtHz | 320.2 | 299.5 | 345.5 | extracted core | met |
| drift | at most 60 ppm/C | 23.34 | 34.97 | 13.57 | extracted core | met |
| drift_typical | at most 25 ppm/C (stretch) | 23.34 |  |  | extracted core | met |
| vref_sigma, sigma of 40 samples | at most 0.008 V | 0.004794 |  |  | extracted core | met |
| psrr_1k | at least 40 dB | 51.9 | 61.61 | 48.42 | extracted core | met |
| supply_current | at most 22 uA | 18.49 |  |  | extracted core | met |
| model_agreement | at most 1.5 mV | 0.291 | 0.2688 | 0.3622 | model | met |
| noise_0p1_10hz | at most 150 uV (stretch) | 145.5 | 138 | 156.5 | model | not met at fast_hot (stretch) |
| startup_excursion, 10 us ramp, -20 C | at most 0.1 V | 0.003398 | 0.03003 | 0.00268 | extracted core | met |
| startup_excursion, 10 us ramp, 85 C | at most 0.1 V | 0.006207 | 0.01116 | 0.001402 | extracted core | met |
| startup_excursion, 10 ms ramp, -20 C | at most 0.1 V | 0.007095 | 0.02164 | 0.002633 | extracted core | met |
| startup_excursion, 10 ms ramp, 85 C | at most 0.1 V | 0.001184 | 0.00118 | 0.0005955 | extracted core | met |

From `signoff run signoff/vitane.toml`, values written 2026-12-26 16:18 UTC. Outside the limit: noise_0p1_10hz at fast_hot (156.5 uV, limit at most 150 (stretch)).
<!-- end results: vitane -->

The tables come from the clean-clone run of `.ci/run` on commit 0350640 (empty HOME, the shared
documents beside it), in which signoff/vitane.toml, signoff/vitane_core.toml and
signoff/vitane_crossings.toml all ended SIGNOFF PASS. That run took 29 minutes on 8 cores while
three recorded runs shared the machine, and 128 CPU-minutes in all, so a 2-core machine needs
about 65 minutes. The stretch row noise_0p1_10hz is missed at fast_hot (156.5 uV, model).

### Start-up

During start-up the kick pushes a few hundred nA into va and the op-amp lowers vg itself, so vref
overshoots for a few microseconds as the op-amp comes out of its limit and then settles. The
release is a step of about 15 mV on vref. From the startup bench in the same run:

<!-- begin results: vitane startup -->
<!-- Generated by doc/results_table.py (make tables) from the startup runs in build/signoff/vitane/spec/startup. Do not edit. -->
| corner, temperature | 10 us ramp: settling (us) | peak vref (V) | peak supply current (uA) | 10 ms ramp: settling (us) | peak vref (V) | peak supply current (uA) |
|---|---|---|---|---|---|---|
| tt, -20 C | 15.5 | 0.791 | 27.0 | 0.0 | 0.614 | 18.5 |
| tt, 85 C | 11.4 | 0.790 | 24.8 | 0.0 | 0.601 | 18.5 |
| slow_cold, -20 C | 26.4 | 0.791 | 23.9 | 0.0 | 0.608 | 17.0 |
| slow_cold, 85 C | 18.9 | 0.759 | 22.4 | 0.0 | 0.605 | 17.0 |
| fast_hot, -20 C | 8.8 | 0.804 | 29.0 | 0.0 | 0.621 | 20.5 |
| fast_hot, 85 C | 6.8 | 0.758 | 26.5 | 0.0 | 0.599 | 20.2 |

From the startup bench of `signoff run signoff/vitane.toml`, written 2026-12-26 16:18 UTC. The peak vref during start-up is 0.804 V (fast_hot, -20 C, 10 us ramp) and the peak supply current 29.0 uA (fast_hot, -20 C, 10 us ramp).
<!-- end results: vitane startup -->

On every 10 ms ramp the core locks before the rail reaches 1.08 V, so the settling time there is
0 us. The startup bench also prints startup_excursion, the largest excursion of any start-up node
or of the four core nets it touches beyond the start-up's rails, which the project holds to 0.1 V
at every corner and crossing.

### Crossings

signoff/vitane_crossings.toml runs the same benches at three crossings of the specification's
ranges, ff_wcs (ff, 1.32 V, 85 C, wcs passives), ss_bcs (ss, 1.08 V, -20 C, bcs passives) and
fast_low (ff, 1.08 V, 85 C, bcs passives), with the specification's limits.

<!-- begin results: vitane_crossings -->
<!-- Generated by doc/results_table.py (make tables) from signoff/vitane_crossings.toml and build/signoff/vitane_crossings/spec/values.csv. Do not edit. -->
| row | limit | ff_wcs | ss_bcs | fast_low | view | status |
|---|---|---|---|---|---|---|
| vref_crossings | 0.582 to 0.618 V | 0.6058 | 0.5978 | 0.5981 | extracted core | met |
| settle_ramp_10us | at most 100 us | 10.43 | 19.82 | 7.549 | extracted core | met |
| startup_excursion, 10 us ramp | at most 0.1 V | 0.001401 | 0.006332 | 0.00178 | extracted core | met |
| startup_draw | at most 20 nA | 9.697 | 4.902 | 8.869 | extracted core | met |
| startup_inject | at most 20 nA | 0.323 | 0.06997 | 0.3543 | extracted core | met |
| loop_phase_margin | at least 45 deg | 90.7 | 77.55 | 76.09 | extracted core | met |
| noise_10k | at most 400 nV/rtHz | 368.2 | 281.7 | 344.5 | extracted core | met |
| drift | at most 60 ppm/C | 44.46 | 5.386 | 4.283 | extracted core | met |
| psrr_1k | at least 40 dB | 47.92 | 72.54 | 44.04 | extracted core | met |

From `signoff run signoff/vitane_crossings.toml`, values written 2026-12-26 16:18 UTC. Every measured value is within its limit.
<!-- end results: vitane_crossings -->

These come from `signoff run signoff/vitane_crossings.toml` in the same CI run, with the same
view. The 10 ms ramp is judged at the locked corners only, because each of its runs takes minutes.

### Recorded runs

These are make targets, too long for CI. Their tables are in records/, each with the command and
the view (extracted core, other blocks as schematics) in its header, failures included. The runs
below were made on the circuit and benches of commit f57b70e, which the later commits leave
unchanged.

| target | what | result on this revision |
|---|---|---|
| `make sags` | the rail falls to 0.95, 0.90 and 0.82 V after lock and stays 20 ms, at slow_cold and ff, -20 C | 6 of 6 runs finish with no kick and no change of state, the trigger's input at a rail |
| `make dips` | after lock, both rails dip to 0.9, 0.5 and 0 V for 10 and 100 us at tt, slow_cold and fast_hot, with 1 us edges | 18 of 18 recover, in 0.2 us (0.9 V, tt) to 23.4 us (0 V for 100 us, slow_cold) from the rail's return through 1.08 V; on dips to 0 V start-up nodes stay up to 0.65 V above the collapsing rail for about a microsecond |
| `make startup-seeds` | the 10 ms start-up at slow_cold, -20 C, nominal and 40 mismatch seeds | 37 of 41 lock before the rail reaches 1.08 V (settling 0 us), release floor 46.3 +- 5.9 mV (least 30.6 mV); 4 stop with 'timestep too small' at the release, 7.59 to 7.87 ms |
| `make startup-codes` | the 10 ms start-up at codes 00000 and 11111 at slow_cold and fast_hot, -20 and 85 C | 7 of 8 lock; slow_cold, -20 C, code 00000 stops at the release, 7.548 ms; at -20 C the release floor is 43.3 to 45.8 mV; at 85 C the kick lets go at a 0.38 to 0.40 V rail, before the core conducts, and no kick follows |
| `make comparator` | the comparator's release and re-arm thresholds over 40 mismatch samples at slow_cold and at ff, -20 C | slow_cold, -20 C: 33 of 40 give re-arm at 1.4 +- 4.4 mV and release at 56.1 +- 6.6 mV, 7 stop with 'timestep too small' at the power-up's release or the re-arm; ff, -20 C: after the re-arm the kick never lets go in 31 of 40 samples (design notes, Start-up, Kick stuck on after a re-arm at ff, -20 C), 7 give release at 150 to 160 mV, 2 stop |
| `make mismatch-200` | vref before trim over 200 mismatch samples at tt | 199 of 200 lock, vref 0.6003 V mean, sigma 4.79 mV, from 0.5893 to 0.6146 V; sample 146 stops with 'timestep too small' at the power-up's release, 18.2 us |
| `make trim-sweep` | all 32 trim codes at tt, slow_cold and fast_hot | monotonic at all three corners, mean step 2.97 to 2.98 mV (least 2.58, largest 3.11 mV), +47.3 to +47.7 mV at 00000 and -44.6 to -44.7 mV at 11111 from 10000 |

The stops are knife edges at the trigger's flip, and the design notes (Start-up, Stops at the
kick's edges) trace the slow_cold, code 00000 one to the floating middles of the two-device stacks
on ready. signoff/pending lists each run that is not complete. The start-up bench's settling
measure reads the whole run (10400 us) at codes 00000 and 11111, because vref there lies outside
the untrimmed window that it uses to refuse a false state, so records/startup_codes.csv shows the
lock by vref_final_v.

### Model

model/ is a Python model of VREF and its noise whose code reads like the equation above, with the
mirror ratios, the op-amp's offset and input currents and the resistors' values and drift taken from
block benches (benches/model/) that its command bench, `python3 -m model.bench`, simulates at each
corner. The same bench simulates the whole circuit over -20 to 85 C and prints vref_error_mv, the
largest difference, and noise_pp_uv, the peak-to-peak value of a seeded 10 s record of the model's
0.1 to 10 Hz noise. At tt it also takes mismatch sigmas from 30 copies of each block and runs a
seeded 1,000-sample yield estimate. At tt in the CI run named above that gives a sigma of 4.88 mV
before trim, every sample inside the window before trim and within 1 % after it, vref_error_mv
0.291 and noise_pp_uv 145.5, against a sigma of 4.79 mV over the 200 recorded samples.
The first-order equation with delta-VBE = VT ln 8 stands 10.4 mV away from the transistors there,
most of it because the diode benches find delta-VBE 2.3 % above VT ln 8 (design notes, Model).

### Faults

Three planted faults, each a patch in tests/faults/ that signoff applies to a copy of the project,
must each turn a passing item into a failing one. All three were caught in the CI run named above.

| fault | slip | caught by |
|---|---|---|
| trim_pins_reversed | the top level wires trim4 to trim0 to the switches in reverse order | model_agreement, 44.7 to 45.1 mV at the three corners, since the model's block benches wire the trim cell themselves |
| sink_width_slip | the op-amp's second-stage sink is written 80 um wide where 8 um was meant | supply_current, 57.8 uA at tt |
| npn_ring_untied | the npn cells' substrate rings lose their contacts | layout/rules.py, LU.b (signoff/vitane_core.toml) |

### Datasheet

doc/datasheet.rst is the user guide for an integrator: pins, operating conditions, the electrical
characteristics table, start-up, trim, noise, the model, area and the rows still open, with plots.
Its results table, doc/datasheet_results.rst, is generated by doc/results_table.py (`make
datasheet`) from the spec/values.csv files that `signoff run` leaves, and its plots by
scripts/plots.py (`make plots`) from runs that the target makes in build/plots.

## Using it

You need ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python module in $PYTHON_EXE,
Magic and Netgen, Python 3, and the sign-off command `signoff`, which the project needs and does not
contain. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

| command | what it does |
|---|---|
| `make` | installs the Python packages in requirements.txt, draws and extracts the core, and simulates the whole circuit at the typical corner (vref, supply current, settling) |
| `make check` | the same set-up, then the gm/ID tables from ngspice sweeps, pytest, the core's layout and rule script, and `signoff run` on each configuration in signoff/ |
| `make records` | the recorded runs below, too long for CI, with RECORD_JOBS ngspice runs at a time (3 unless you set it) |
| `make plots` | the datasheet's plots in doc/plots, from simulations in build/plots and the recorded tables |
| `make tables` (or `make datasheet`) | the README's results tables and the datasheet's results and start-up tables, from the values and start-up runs of the last `make check` |
| `make layout-picture` | the drawn core's picture, doc/vitane_core_layout.png |

`make check` is the test command that CI runs. Everything it builds lands in build/ and is never
committed. The block benches benches/opamp_open_loop.sp and benches/resistor_drift.sp are run by hand
while designing and are not part of the sign-off.
