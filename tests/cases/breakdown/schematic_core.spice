* Small core schematic for the breakdown tests, in the form of ip/vitane_core.spice

.subckt small_r1 top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
x002 unit_001 bottom vss rppd w=0.5u l=1.0u
.ends small_r1

.subckt small_r2 top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
x002 unit_001 bottom vss rppd w=0.5u l=1.0u
.ends small_r2

.subckt vitane_core vdd vss vg va vb vref
xm1_1 va vg m1_source_1 vdd sg13_lv_pmos w=8.0u l=8.0u ng=1
xm1_degeneration_1 vdd m1_source_1 vss rppd w=0.5u l=192.0u
xm1_2 va vg m1_source_2 vdd sg13_lv_pmos w=8.0u l=8.0u ng=1
xm1_degeneration_2 vdd m1_source_2 vss rppd w=0.5u l=192.0u
xm3_1 vref vg m3_source_1 vdd sg13_lv_pmos w=8.0u l=8.0u ng=1
xm3_degeneration_1 vdd m3_source_1 vss rppd w=0.5u l=192.0u
xq1_001 va va vss vss npn13G2 Nx=1 selft=0
xq2_001 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_002 q2 q2 vss vss npn13G2 Nx=1 selft=0
xr1 vb q2 vss small_r1
xr2_upper vb r2_tap vss small_r2
xr2_lower r2_tap vss vss small_r2
xr3 vref vss vss small_r2
.ends vitane_core
