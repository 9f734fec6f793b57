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
the false state with the diodes off. It compares vref with va_tap, a tap at 0.7 of va, so it needs no
current reference, and it releases only once the rail clears va by a PMOS threshold.

```
 vdd ─────┬──────────┬──────────┬──────────┐            vdd_startup ── vitane_startup ── vss_startup
         M1         M2         M3 (1.5x)  M4 (1/2)      M5 sense, ratio comparator vref : va_tap,
  vg ─────┴──────────┴──────────┴──────────┴───┬──────  hold units, Schmitt trigger, kick NMOS on vg
          │va        │vb        │vref      ibn │
         Q1  R2A    R1   R2B   R3 main        vitane_opamp (inp = vb, inn = va, out = vg)
       (16x) tap    │     │     │             tail = 2 x ibn, second-stage sink = 1 x ibn
          │   │    Q2     │    R3 trim segments ── vitane_trim, 5 NMOS switches ── trim4..trim0
         vss vss (128x)  vss    │
                     │         vss
                    vss
```

| block | file | contents |
|---|---|---|
| vitane_core | ip/vitane_core.spice, typed out by ip/vitane_core.py; drawn by layout/vitane_core.py | Q1, Q2, R1, R2A with the va_tap tap, R2B, R3 and five binary trim segments, M1 to M4 as eight 8/8 um PMOS units over 192 um of rppd degeneration |
| vitane_opamp | ip/vitane_opamp.spice | NMOS pair 40/8 um over a PMOS mirror, PMOS second stage, bias diode fed by ibn, filtered sink bias, 10 pF Miller cap with a 64 kohm nulling resistor |
| vitane_startup | ip/vitane_startup.spice | M5 sense, ratio comparator with switched hold units, rail gate, zero-current detector, Schmitt trigger, kick |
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
at both ends, and the PMOS mirror units in common centroid between dummies. It measures 457.8 by
123.4 um (56,483 um2). The op-amp, start-up and trim switches are not drawn yet and are simulated as
schematics.

![Vitane core layout](doc/vitane_core_layout.png)

## Results

RESULTS

## Using it

You need ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python module in $PYTHON_EXE,
Magic and Netgen, Python 3, and the sign-off command `signoff`, which the project needs and does not
contain. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

| command | what it does |
|---|---|
| `make` | installs the Python packages in requirements.txt, draws and extracts the core, and simulates the whole circuit at the typical corner (vref, supply current, settling) |
| `make check` | the same set-up, then the gm/ID tables from ngspice sweeps, pytest, the core's layout and rule script, and `signoff run` on each configuration in signoff/ |
| `make records` | the recorded runs below, too long for CI |

`make check` is the test command that CI runs. Everything it builds lands in build/ and is never
committed. The block benches benches/opamp_open_loop.sp and benches/resistor_drift.sp are run by hand
while designing and are not part of the sign-off.
