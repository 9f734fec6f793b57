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
| pex | pass | vitane_core: 2553 fF and 63 resistors of wiring in build/signoff/vitane_core/netlists/vitane_core.spice |
| spec | pass | mirror_ratio: 7.98101 (at least 7.92, at most 8.08) at slow_cold; 3 values from 7.981 to 7.991; corners: tt, slow_cold, fast_hot; note: mismatch was not simulated |
| faults | pass | npn_ring_untied: the command exited with 2 and printed 'fail LU.b' |
| figures | | vitane_core.area_um2 = 56483.4; vitane_core.wiring_fF = 2552.72; spec.mirror_ratio = 7.98101 |

From `signoff run signoff/vitane_core.toml`, written 2026-12-26 06:19 UTC, on the extracted layout.
<!-- end results: vitane_core checks -->

<!-- begin results: vitane_core -->
<!-- Generated by doc/results_table.py (make tables) from signoff/vitane_core.toml and build/signoff/vitane_core/spec/values.csv. Do not edit. -->
| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| mirror_ratio | 7.92 to 8.08 | 7.989 | 7.981 | 7.991 | extracted layout | met |

From `signoff run signoff/vitane_core.toml`, values written 2026-12-26 06:19 UTC. Every measured value is within its limit.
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
The clean-clone CI run of this revision had not finished when this page was last written, so this table is not filled in. `make tables` writes it from that run's values.
<!-- end results: vitane -->

signoff/vitane_core.toml and signoff/vitane_crossings.toml ended SIGNOFF PASS in the clean-clone CI run of this revision. That run took over 50 minutes on 8 cores while recorded runs shared the machine, longer than the 30 minutes aimed at, mostly in the idle bench's 40 mismatch samples and the 10 ms start-ups, and it had not finished signoff/vitane.toml when this page was last written.

### Start-up

During start-up the kick pushes a few hundred nA into va and the op-amp lowers vg itself, so vref
overshoots for a few microseconds as the op-amp comes out of its limit and then settles. The
release is a step of about 15 mV on vref. From the startup bench in the same run:

<!-- begin results: vitane startup -->
Not filled in, for the same reason as the table above.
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
Not filled in, for the same reason. In that run signoff/vitane_crossings.toml ended SIGNOFF PASS, with every row met at every crossing.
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
| `make comparator` | the comparator's release and re-arm thresholds over 40 mismatch samples at slow_cold and at ff, -20 C | COMPARATOR_RESULT |
| `make mismatch-200` | vref before trim over 200 mismatch samples at tt | MISMATCH_RESULT |
| `make trim-sweep` | all 32 trim codes at tt, slow_cold and fast_hot | TRIM_RESULT |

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
seeded 1,000-sample yield estimate. At tt on this revision's circuit (`signoff sim
signoff/vitane.toml model --corner tt`) that gives a sigma of 4.88 mV before trim, every sample
inside the window before trim and within 1 % after it, vref_error_mv 0.295 and noise_pp_uv 145.5.
The first-order equation with delta-VBE = VT ln 8 stands 10.4 mV away from the transistors there,
most of it because the diode benches find delta-VBE 2.3 % above VT ln 8 (design notes, Model).

### Faults

Three planted faults, each a patch in tests/faults/ that signoff applies to a copy of the project,
must each turn a passing item into a failing one. npn_ring_untied was caught in this revision's
CI run. The two circuit faults run last in signoff/vitane.toml, and the figures below are from the
earlier revision's CI run, except the sink slip's, which a patched copy of this revision gives as
57.8 uA at tt (idle bench).

| fault | slip | caught by |
|---|---|---|
| trim_pins_reversed | the top level wires trim4 to trim0 to the switches in reverse order | model_agreement, 44.6 to 44.9 mV at the three corners, since the model's block benches wire the trim cell themselves |
| sink_width_slip | the op-amp's second-stage sink is written 80 um wide where 8 um was meant | supply_current, 57.8 uA at tt on this revision |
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
