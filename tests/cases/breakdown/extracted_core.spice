* Small core in the form of Magic's extraction after layout/extracted.py, for the breakdown tests
* vitane_core, extracted by Magic
.subckt vitane_core vdd vss vg va vb vref
X0 net_10_2_4_1 q2 vss rppd l=1u w=0.5u b=0
X1 vb net_10_2_4_1 vss rppd l=1u w=0.5u b=0
X2 net_12_5_n0_3 r2_tap vss rppd l=1u w=0.5u b=0
X3 vb net_12_5_n0_3 vss rppd l=1u w=0.5u b=0
X4 r2_tap a_1400_700# vss rppd l=1u w=0.5u b=0
X5 a_1400_700# vss vss rppd l=1u w=0.5u b=0
X6 vref net_16_1_2_2 vss rppd l=1u w=0.5u b=0
X7 net_16_1_2_2 vss vss rppd l=1u w=0.5u b=0
X8 vdd vdd vss rppd l=0.192m w=0.5u b=0
X9 va vg net_261_18_12_4 vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=8u pre_layout=0
X10 vdd net_261_18_12_4 vss rppd l=0.192m w=0.5u b=0
X11 va vg net_270_86_12_4 vdd sg13_lv_pmos ad=2.72p pd=16.68u
+ as=2.72p ps=16.68u w=8u l=8u pre_layout=0
X12 vdd net_270_86_12_4 vss rppd l=0.192m w=0.5u b=0
X13 vref vg m3_source_1 vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=8u pre_layout=0
X14 vdd m3_source_1 vss rppd l=0.192m w=0.5u b=0
X15 va va vss vss npn13g2 nx=1 selft=0
X16 q2 q2 vss vss npn13g2 nx=1 selft=0
X17 q2 q2 vss vss npn13g2 nx=1 selft=0
C0 va vss 12.3f
C1 vg vref 1.52f
C2 vdd vg 3.1f
Rfloat18 net_30_n3 0 1e15
.ends vitane_core
.subckt vitane_opamp vdd vss inp inn out ibn
.ends vitane_opamp
.subckt vitane_startup vdd_startup vss_startup vg vref va va_tap
xzero ready vg vref vss_startup sg13_lv_nmos w=0.15u l=0.13u
.ends vitane_startup
