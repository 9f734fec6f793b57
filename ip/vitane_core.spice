* Vitane core, typed out by ip/vitane_core.py

* Every resistor is a string of 0.5 x 1.0 um rppd units, each near -68 ppm/K
* through its heads, with 2.23 % of its value in rsil at the bottom for a flat pair.
* The rsil is 1.0 um wide so that the one-unit segment's section still clears its
* contact heads. Every section is cut to the same share, so ratios and drift match.

* r1, 64 units, delta-VBE over 1.3 uA of diode current
.subckt vitane_core_r1 top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
x002 unit_001 unit_002 vss rppd w=0.5u l=1.0u
x003 unit_002 unit_003 vss rppd w=0.5u l=1.0u
x004 unit_003 unit_004 vss rppd w=0.5u l=1.0u
x005 unit_004 unit_005 vss rppd w=0.5u l=1.0u
x006 unit_005 unit_006 vss rppd w=0.5u l=1.0u
x007 unit_006 unit_007 vss rppd w=0.5u l=1.0u
x008 unit_007 unit_008 vss rppd w=0.5u l=1.0u
x009 unit_008 unit_009 vss rppd w=0.5u l=1.0u
x010 unit_009 unit_010 vss rppd w=0.5u l=1.0u
x011 unit_010 unit_011 vss rppd w=0.5u l=1.0u
x012 unit_011 unit_012 vss rppd w=0.5u l=1.0u
x013 unit_012 unit_013 vss rppd w=0.5u l=1.0u
x014 unit_013 unit_014 vss rppd w=0.5u l=1.0u
x015 unit_014 unit_015 vss rppd w=0.5u l=1.0u
x016 unit_015 unit_016 vss rppd w=0.5u l=1.0u
x017 unit_016 unit_017 vss rppd w=0.5u l=1.0u
x018 unit_017 unit_018 vss rppd w=0.5u l=1.0u
x019 unit_018 unit_019 vss rppd w=0.5u l=1.0u
x020 unit_019 unit_020 vss rppd w=0.5u l=1.0u
x021 unit_020 unit_021 vss rppd w=0.5u l=1.0u
x022 unit_021 unit_022 vss rppd w=0.5u l=1.0u
x023 unit_022 unit_023 vss rppd w=0.5u l=1.0u
x024 unit_023 unit_024 vss rppd w=0.5u l=1.0u
x025 unit_024 unit_025 vss rppd w=0.5u l=1.0u
x026 unit_025 unit_026 vss rppd w=0.5u l=1.0u
x027 unit_026 unit_027 vss rppd w=0.5u l=1.0u
x028 unit_027 unit_028 vss rppd w=0.5u l=1.0u
x029 unit_028 unit_029 vss rppd w=0.5u l=1.0u
x030 unit_029 unit_030 vss rppd w=0.5u l=1.0u
x031 unit_030 unit_031 vss rppd w=0.5u l=1.0u
x032 unit_031 unit_032 vss rppd w=0.5u l=1.0u
x033 unit_032 unit_033 vss rppd w=0.5u l=1.0u
x034 unit_033 unit_034 vss rppd w=0.5u l=1.0u
x035 unit_034 unit_035 vss rppd w=0.5u l=1.0u
x036 unit_035 unit_036 vss rppd w=0.5u l=1.0u
x037 unit_036 unit_037 vss rppd w=0.5u l=1.0u
x038 unit_037 unit_038 vss rppd w=0.5u l=1.0u
x039 unit_038 unit_039 vss rppd w=0.5u l=1.0u
x040 unit_039 unit_040 vss rppd w=0.5u l=1.0u
x041 unit_040 unit_041 vss rppd w=0.5u l=1.0u
x042 unit_041 unit_042 vss rppd w=0.5u l=1.0u
x043 unit_042 unit_043 vss rppd w=0.5u l=1.0u
x044 unit_043 unit_044 vss rppd w=0.5u l=1.0u
x045 unit_044 unit_045 vss rppd w=0.5u l=1.0u
x046 unit_045 unit_046 vss rppd w=0.5u l=1.0u
x047 unit_046 unit_047 vss rppd w=0.5u l=1.0u
x048 unit_047 unit_048 vss rppd w=0.5u l=1.0u
x049 unit_048 unit_049 vss rppd w=0.5u l=1.0u
x050 unit_049 unit_050 vss rppd w=0.5u l=1.0u
x051 unit_050 unit_051 vss rppd w=0.5u l=1.0u
x052 unit_051 unit_052 vss rppd w=0.5u l=1.0u
x053 unit_052 unit_053 vss rppd w=0.5u l=1.0u
x054 unit_053 unit_054 vss rppd w=0.5u l=1.0u
x055 unit_054 unit_055 vss rppd w=0.5u l=1.0u
x056 unit_055 unit_056 vss rppd w=0.5u l=1.0u
x057 unit_056 unit_057 vss rppd w=0.5u l=1.0u
x058 unit_057 unit_058 vss rppd w=0.5u l=1.0u
x059 unit_058 unit_059 vss rppd w=0.5u l=1.0u
x060 unit_059 unit_060 vss rppd w=0.5u l=1.0u
x061 unit_060 unit_061 vss rppd w=0.5u l=1.0u
x062 unit_061 unit_062 vss rppd w=0.5u l=1.0u
x063 unit_062 unit_063 vss rppd w=0.5u l=1.0u
x064 unit_063 unit_064 vss rppd w=0.5u l=1.0u
xrsil unit_064 bottom vss rsil w=1.0u l=132.205u
.ends vitane_core_r1

* r2_upper, 157 units, R2 above the start-up tap
.subckt vitane_core_r2_upper top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
x002 unit_001 unit_002 vss rppd w=0.5u l=1.0u
x003 unit_002 unit_003 vss rppd w=0.5u l=1.0u
x004 unit_003 unit_004 vss rppd w=0.5u l=1.0u
x005 unit_004 unit_005 vss rppd w=0.5u l=1.0u
x006 unit_005 unit_006 vss rppd w=0.5u l=1.0u
x007 unit_006 unit_007 vss rppd w=0.5u l=1.0u
x008 unit_007 unit_008 vss rppd w=0.5u l=1.0u
x009 unit_008 unit_009 vss rppd w=0.5u l=1.0u
x010 unit_009 unit_010 vss rppd w=0.5u l=1.0u
x011 unit_010 unit_011 vss rppd w=0.5u l=1.0u
x012 unit_011 unit_012 vss rppd w=0.5u l=1.0u
x013 unit_012 unit_013 vss rppd w=0.5u l=1.0u
x014 unit_013 unit_014 vss rppd w=0.5u l=1.0u
x015 unit_014 unit_015 vss rppd w=0.5u l=1.0u
x016 unit_015 unit_016 vss rppd w=0.5u l=1.0u
x017 unit_016 unit_017 vss rppd w=0.5u l=1.0u
x018 unit_017 unit_018 vss rppd w=0.5u l=1.0u
x019 unit_018 unit_019 vss rppd w=0.5u l=1.0u
x020 unit_019 unit_020 vss rppd w=0.5u l=1.0u
x021 unit_020 unit_021 vss rppd w=0.5u l=1.0u
x022 unit_021 unit_022 vss rppd w=0.5u l=1.0u
x023 unit_022 unit_023 vss rppd w=0.5u l=1.0u
x024 unit_023 unit_024 vss rppd w=0.5u l=1.0u
x025 unit_024 unit_025 vss rppd w=0.5u l=1.0u
x026 unit_025 unit_026 vss rppd w=0.5u l=1.0u
x027 unit_026 unit_027 vss rppd w=0.5u l=1.0u
x028 unit_027 unit_028 vss rppd w=0.5u l=1.0u
x029 unit_028 unit_029 vss rppd w=0.5u l=1.0u
x030 unit_029 unit_030 vss rppd w=0.5u l=1.0u
x031 unit_030 unit_031 vss rppd w=0.5u l=1.0u
x032 unit_031 unit_032 vss rppd w=0.5u l=1.0u
x033 unit_032 unit_033 vss rppd w=0.5u l=1.0u
x034 unit_033 unit_034 vss rppd w=0.5u l=1.0u
x035 unit_034 unit_035 vss rppd w=0.5u l=1.0u
x036 unit_035 unit_036 vss rppd w=0.5u l=1.0u
x037 unit_036 unit_037 vss rppd w=0.5u l=1.0u
x038 unit_037 unit_038 vss rppd w=0.5u l=1.0u
x039 unit_038 unit_039 vss rppd w=0.5u l=1.0u
x040 unit_039 unit_040 vss rppd w=0.5u l=1.0u
x041 unit_040 unit_041 vss rppd w=0.5u l=1.0u
x042 unit_041 unit_042 vss rppd w=0.5u l=1.0u
x043 unit_042 unit_043 vss rppd w=0.5u l=1.0u
x044 unit_043 unit_044 vss rppd w=0.5u l=1.0u
x045 unit_044 unit_045 vss rppd w=0.5u l=1.0u
x046 unit_045 unit_046 vss rppd w=0.5u l=1.0u
x047 unit_046 unit_047 vss rppd w=0.5u l=1.0u
x048 unit_047 unit_048 vss rppd w=0.5u l=1.0u
x049 unit_048 unit_049 vss rppd w=0.5u l=1.0u
x050 unit_049 unit_050 vss rppd w=0.5u l=1.0u
x051 unit_050 unit_051 vss rppd w=0.5u l=1.0u
x052 unit_051 unit_052 vss rppd w=0.5u l=1.0u
x053 unit_052 unit_053 vss rppd w=0.5u l=1.0u
x054 unit_053 unit_054 vss rppd w=0.5u l=1.0u
x055 unit_054 unit_055 vss rppd w=0.5u l=1.0u
x056 unit_055 unit_056 vss rppd w=0.5u l=1.0u
x057 unit_056 unit_057 vss rppd w=0.5u l=1.0u
x058 unit_057 unit_058 vss rppd w=0.5u l=1.0u
x059 unit_058 unit_059 vss rppd w=0.5u l=1.0u
x060 unit_059 unit_060 vss rppd w=0.5u l=1.0u
x061 unit_060 unit_061 vss rppd w=0.5u l=1.0u
x062 unit_061 unit_062 vss rppd w=0.5u l=1.0u
x063 unit_062 unit_063 vss rppd w=0.5u l=1.0u
x064 unit_063 unit_064 vss rppd w=0.5u l=1.0u
x065 unit_064 unit_065 vss rppd w=0.5u l=1.0u
x066 unit_065 unit_066 vss rppd w=0.5u l=1.0u
x067 unit_066 unit_067 vss rppd w=0.5u l=1.0u
x068 unit_067 unit_068 vss rppd w=0.5u l=1.0u
x069 unit_068 unit_069 vss rppd w=0.5u l=1.0u
x070 unit_069 unit_070 vss rppd w=0.5u l=1.0u
x071 unit_070 unit_071 vss rppd w=0.5u l=1.0u
x072 unit_071 unit_072 vss rppd w=0.5u l=1.0u
x073 unit_072 unit_073 vss rppd w=0.5u l=1.0u
x074 unit_073 unit_074 vss rppd w=0.5u l=1.0u
x075 unit_074 unit_075 vss rppd w=0.5u l=1.0u
x076 unit_075 unit_076 vss rppd w=0.5u l=1.0u
x077 unit_076 unit_077 vss rppd w=0.5u l=1.0u
x078 unit_077 unit_078 vss rppd w=0.5u l=1.0u
x079 unit_078 unit_079 vss rppd w=0.5u l=1.0u
x080 unit_079 unit_080 vss rppd w=0.5u l=1.0u
x081 unit_080 unit_081 vss rppd w=0.5u l=1.0u
x082 unit_081 unit_082 vss rppd w=0.5u l=1.0u
x083 unit_082 unit_083 vss rppd w=0.5u l=1.0u
x084 unit_083 unit_084 vss rppd w=0.5u l=1.0u
x085 unit_084 unit_085 vss rppd w=0.5u l=1.0u
x086 unit_085 unit_086 vss rppd w=0.5u l=1.0u
x087 unit_086 unit_087 vss rppd w=0.5u l=1.0u
x088 unit_087 unit_088 vss rppd w=0.5u l=1.0u
x089 unit_088 unit_089 vss rppd w=0.5u l=1.0u
x090 unit_089 unit_090 vss rppd w=0.5u l=1.0u
x091 unit_090 unit_091 vss rppd w=0.5u l=1.0u
x092 unit_091 unit_092 vss rppd w=0.5u l=1.0u
x093 unit_092 unit_093 vss rppd w=0.5u l=1.0u
x094 unit_093 unit_094 vss rppd w=0.5u l=1.0u
x095 unit_094 unit_095 vss rppd w=0.5u l=1.0u
x096 unit_095 unit_096 vss rppd w=0.5u l=1.0u
x097 unit_096 unit_097 vss rppd w=0.5u l=1.0u
x098 unit_097 unit_098 vss rppd w=0.5u l=1.0u
x099 unit_098 unit_099 vss rppd w=0.5u l=1.0u
x100 unit_099 unit_100 vss rppd w=0.5u l=1.0u
x101 unit_100 unit_101 vss rppd w=0.5u l=1.0u
x102 unit_101 unit_102 vss rppd w=0.5u l=1.0u
x103 unit_102 unit_103 vss rppd w=0.5u l=1.0u
x104 unit_103 unit_104 vss rppd w=0.5u l=1.0u
x105 unit_104 unit_105 vss rppd w=0.5u l=1.0u
x106 unit_105 unit_106 vss rppd w=0.5u l=1.0u
x107 unit_106 unit_107 vss rppd w=0.5u l=1.0u
x108 unit_107 unit_108 vss rppd w=0.5u l=1.0u
x109 unit_108 unit_109 vss rppd w=0.5u l=1.0u
x110 unit_109 unit_110 vss rppd w=0.5u l=1.0u
x111 unit_110 unit_111 vss rppd w=0.5u l=1.0u
x112 unit_111 unit_112 vss rppd w=0.5u l=1.0u
x113 unit_112 unit_113 vss rppd w=0.5u l=1.0u
x114 unit_113 unit_114 vss rppd w=0.5u l=1.0u
x115 unit_114 unit_115 vss rppd w=0.5u l=1.0u
x116 unit_115 unit_116 vss rppd w=0.5u l=1.0u
x117 unit_116 unit_117 vss rppd w=0.5u l=1.0u
x118 unit_117 unit_118 vss rppd w=0.5u l=1.0u
x119 unit_118 unit_119 vss rppd w=0.5u l=1.0u
x120 unit_119 unit_120 vss rppd w=0.5u l=1.0u
x121 unit_120 unit_121 vss rppd w=0.5u l=1.0u
x122 unit_121 unit_122 vss rppd w=0.5u l=1.0u
x123 unit_122 unit_123 vss rppd w=0.5u l=1.0u
x124 unit_123 unit_124 vss rppd w=0.5u l=1.0u
x125 unit_124 unit_125 vss rppd w=0.5u l=1.0u
x126 unit_125 unit_126 vss rppd w=0.5u l=1.0u
x127 unit_126 unit_127 vss rppd w=0.5u l=1.0u
x128 unit_127 unit_128 vss rppd w=0.5u l=1.0u
x129 unit_128 unit_129 vss rppd w=0.5u l=1.0u
x130 unit_129 unit_130 vss rppd w=0.5u l=1.0u
x131 unit_130 unit_131 vss rppd w=0.5u l=1.0u
x132 unit_131 unit_132 vss rppd w=0.5u l=1.0u
x133 unit_132 unit_133 vss rppd w=0.5u l=1.0u
x134 unit_133 unit_134 vss rppd w=0.5u l=1.0u
x135 unit_134 unit_135 vss rppd w=0.5u l=1.0u
x136 unit_135 unit_136 vss rppd w=0.5u l=1.0u
x137 unit_136 unit_137 vss rppd w=0.5u l=1.0u
x138 unit_137 unit_138 vss rppd w=0.5u l=1.0u
x139 unit_138 unit_139 vss rppd w=0.5u l=1.0u
x140 unit_139 unit_140 vss rppd w=0.5u l=1.0u
x141 unit_140 unit_141 vss rppd w=0.5u l=1.0u
x142 unit_141 unit_142 vss rppd w=0.5u l=1.0u
x143 unit_142 unit_143 vss rppd w=0.5u l=1.0u
x144 unit_143 unit_144 vss rppd w=0.5u l=1.0u
x145 unit_144 unit_145 vss rppd w=0.5u l=1.0u
x146 unit_145 unit_146 vss rppd w=0.5u l=1.0u
x147 unit_146 unit_147 vss rppd w=0.5u l=1.0u
x148 unit_147 unit_148 vss rppd w=0.5u l=1.0u
x149 unit_148 unit_149 vss rppd w=0.5u l=1.0u
x150 unit_149 unit_150 vss rppd w=0.5u l=1.0u
x151 unit_150 unit_151 vss rppd w=0.5u l=1.0u
x152 unit_151 unit_152 vss rppd w=0.5u l=1.0u
x153 unit_152 unit_153 vss rppd w=0.5u l=1.0u
x154 unit_153 unit_154 vss rppd w=0.5u l=1.0u
x155 unit_154 unit_155 vss rppd w=0.5u l=1.0u
x156 unit_155 unit_156 vss rppd w=0.5u l=1.0u
x157 unit_156 unit_157 vss rppd w=0.5u l=1.0u
xrsil unit_157 bottom vss rsil w=1.0u l=326.168u
.ends vitane_core_r2_upper

* r2_lower, 368 units, R2 below the tap, 0.7 of R2
.subckt vitane_core_r2_lower top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
x002 unit_001 unit_002 vss rppd w=0.5u l=1.0u
x003 unit_002 unit_003 vss rppd w=0.5u l=1.0u
x004 unit_003 unit_004 vss rppd w=0.5u l=1.0u
x005 unit_004 unit_005 vss rppd w=0.5u l=1.0u
x006 unit_005 unit_006 vss rppd w=0.5u l=1.0u
x007 unit_006 unit_007 vss rppd w=0.5u l=1.0u
x008 unit_007 unit_008 vss rppd w=0.5u l=1.0u
x009 unit_008 unit_009 vss rppd w=0.5u l=1.0u
x010 unit_009 unit_010 vss rppd w=0.5u l=1.0u
x011 unit_010 unit_011 vss rppd w=0.5u l=1.0u
x012 unit_011 unit_012 vss rppd w=0.5u l=1.0u
x013 unit_012 unit_013 vss rppd w=0.5u l=1.0u
x014 unit_013 unit_014 vss rppd w=0.5u l=1.0u
x015 unit_014 unit_015 vss rppd w=0.5u l=1.0u
x016 unit_015 unit_016 vss rppd w=0.5u l=1.0u
x017 unit_016 unit_017 vss rppd w=0.5u l=1.0u
x018 unit_017 unit_018 vss rppd w=0.5u l=1.0u
x019 unit_018 unit_019 vss rppd w=0.5u l=1.0u
x020 unit_019 unit_020 vss rppd w=0.5u l=1.0u
x021 unit_020 unit_021 vss rppd w=0.5u l=1.0u
x022 unit_021 unit_022 vss rppd w=0.5u l=1.0u
x023 unit_022 unit_023 vss rppd w=0.5u l=1.0u
x024 unit_023 unit_024 vss rppd w=0.5u l=1.0u
x025 unit_024 unit_025 vss rppd w=0.5u l=1.0u
x026 unit_025 unit_026 vss rppd w=0.5u l=1.0u
x027 unit_026 unit_027 vss rppd w=0.5u l=1.0u
x028 unit_027 unit_028 vss rppd w=0.5u l=1.0u
x029 unit_028 unit_029 vss rppd w=0.5u l=1.0u
x030 unit_029 unit_030 vss rppd w=0.5u l=1.0u
x031 unit_030 unit_031 vss rppd w=0.5u l=1.0u
x032 unit_031 unit_032 vss rppd w=0.5u l=1.0u
x033 unit_032 unit_033 vss rppd w=0.5u l=1.0u
x034 unit_033 unit_034 vss rppd w=0.5u l=1.0u
x035 unit_034 unit_035 vss rppd w=0.5u l=1.0u
x036 unit_035 unit_036 vss rppd w=0.5u l=1.0u
x037 unit_036 unit_037 vss rppd w=0.5u l=1.0u
x038 unit_037 unit_038 vss rppd w=0.5u l=1.0u
x039 unit_038 unit_039 vss rppd w=0.5u l=1.0u
x040 unit_039 unit_040 vss rppd w=0.5u l=1.0u
x041 unit_040 unit_041 vss rppd w=0.5u l=1.0u
x042 unit_041 unit_042 vss rppd w=0.5u l=1.0u
x043 unit_042 unit_043 vss rppd w=0.5u l=1.0u
x044 unit_043 unit_044 vss rppd w=0.5u l=1.0u
x045 unit_044 unit_045 vss rppd w=0.5u l=1.0u
x046 unit_045 unit_046 vss rppd w=0.5u l=1.0u
x047 unit_046 unit_047 vss rppd w=0.5u l=1.0u
x048 unit_047 unit_048 vss rppd w=0.5u l=1.0u
x049 unit_048 unit_049 vss rppd w=0.5u l=1.0u
x050 unit_049 unit_050 vss rppd w=0.5u l=1.0u
x051 unit_050 unit_051 vss rppd w=0.5u l=1.0u
x052 unit_051 unit_052 vss rppd w=0.5u l=1.0u
x053 unit_052 unit_053 vss rppd w=0.5u l=1.0u
x054 unit_053 unit_054 vss rppd w=0.5u l=1.0u
x055 unit_054 unit_055 vss rppd w=0.5u l=1.0u
x056 unit_055 unit_056 vss rppd w=0.5u l=1.0u
x057 unit_056 unit_057 vss rppd w=0.5u l=1.0u
x058 unit_057 unit_058 vss rppd w=0.5u l=1.0u
x059 unit_058 unit_059 vss rppd w=0.5u l=1.0u
x060 unit_059 unit_060 vss rppd w=0.5u l=1.0u
x061 unit_060 unit_061 vss rppd w=0.5u l=1.0u
x062 unit_061 unit_062 vss rppd w=0.5u l=1.0u
x063 unit_062 unit_063 vss rppd w=0.5u l=1.0u
x064 unit_063 unit_064 vss rppd w=0.5u l=1.0u
x065 unit_064 unit_065 vss rppd w=0.5u l=1.0u
x066 unit_065 unit_066 vss rppd w=0.5u l=1.0u
x067 unit_066 unit_067 vss rppd w=0.5u l=1.0u
x068 unit_067 unit_068 vss rppd w=0.5u l=1.0u
x069 unit_068 unit_069 vss rppd w=0.5u l=1.0u
x070 unit_069 unit_070 vss rppd w=0.5u l=1.0u
x071 unit_070 unit_071 vss rppd w=0.5u l=1.0u
x072 unit_071 unit_072 vss rppd w=0.5u l=1.0u
x073 unit_072 unit_073 vss rppd w=0.5u l=1.0u
x074 unit_073 unit_074 vss rppd w=0.5u l=1.0u
x075 unit_074 unit_075 vss rppd w=0.5u l=1.0u
x076 unit_075 unit_076 vss rppd w=0.5u l=1.0u
x077 unit_076 unit_077 vss rppd w=0.5u l=1.0u
x078 unit_077 unit_078 vss rppd w=0.5u l=1.0u
x079 unit_078 unit_079 vss rppd w=0.5u l=1.0u
x080 unit_079 unit_080 vss rppd w=0.5u l=1.0u
x081 unit_080 unit_081 vss rppd w=0.5u l=1.0u
x082 unit_081 unit_082 vss rppd w=0.5u l=1.0u
x083 unit_082 unit_083 vss rppd w=0.5u l=1.0u
x084 unit_083 unit_084 vss rppd w=0.5u l=1.0u
x085 unit_084 unit_085 vss rppd w=0.5u l=1.0u
x086 unit_085 unit_086 vss rppd w=0.5u l=1.0u
x087 unit_086 unit_087 vss rppd w=0.5u l=1.0u
x088 unit_087 unit_088 vss rppd w=0.5u l=1.0u
x089 unit_088 unit_089 vss rppd w=0.5u l=1.0u
x090 unit_089 unit_090 vss rppd w=0.5u l=1.0u
x091 unit_090 unit_091 vss rppd w=0.5u l=1.0u
x092 unit_091 unit_092 vss rppd w=0.5u l=1.0u
x093 unit_092 unit_093 vss rppd w=0.5u l=1.0u
x094 unit_093 unit_094 vss rppd w=0.5u l=1.0u
x095 unit_094 unit_095 vss rppd w=0.5u l=1.0u
x096 unit_095 unit_096 vss rppd w=0.5u l=1.0u
x097 unit_096 unit_097 vss rppd w=0.5u l=1.0u
x098 unit_097 unit_098 vss rppd w=0.5u l=1.0u
x099 unit_098 unit_099 vss rppd w=0.5u l=1.0u
x100 unit_099 unit_100 vss rppd w=0.5u l=1.0u
x101 unit_100 unit_101 vss rppd w=0.5u l=1.0u
x102 unit_101 unit_102 vss rppd w=0.5u l=1.0u
x103 unit_102 unit_103 vss rppd w=0.5u l=1.0u
x104 unit_103 unit_104 vss rppd w=0.5u l=1.0u
x105 unit_104 unit_105 vss rppd w=0.5u l=1.0u
x106 unit_105 unit_106 vss rppd w=0.5u l=1.0u
x107 unit_106 unit_107 vss rppd w=0.5u l=1.0u
x108 unit_107 unit_108 vss rppd w=0.5u l=1.0u
x109 unit_108 unit_109 vss rppd w=0.5u l=1.0u
x110 unit_109 unit_110 vss rppd w=0.5u l=1.0u
x111 unit_110 unit_111 vss rppd w=0.5u l=1.0u
x112 unit_111 unit_112 vss rppd w=0.5u l=1.0u
x113 unit_112 unit_113 vss rppd w=0.5u l=1.0u
x114 unit_113 unit_114 vss rppd w=0.5u l=1.0u
x115 unit_114 unit_115 vss rppd w=0.5u l=1.0u
x116 unit_115 unit_116 vss rppd w=0.5u l=1.0u
x117 unit_116 unit_117 vss rppd w=0.5u l=1.0u
x118 unit_117 unit_118 vss rppd w=0.5u l=1.0u
x119 unit_118 unit_119 vss rppd w=0.5u l=1.0u
x120 unit_119 unit_120 vss rppd w=0.5u l=1.0u
x121 unit_120 unit_121 vss rppd w=0.5u l=1.0u
x122 unit_121 unit_122 vss rppd w=0.5u l=1.0u
x123 unit_122 unit_123 vss rppd w=0.5u l=1.0u
x124 unit_123 unit_124 vss rppd w=0.5u l=1.0u
x125 unit_124 unit_125 vss rppd w=0.5u l=1.0u
x126 unit_125 unit_126 vss rppd w=0.5u l=1.0u
x127 unit_126 unit_127 vss rppd w=0.5u l=1.0u
x128 unit_127 unit_128 vss rppd w=0.5u l=1.0u
x129 unit_128 unit_129 vss rppd w=0.5u l=1.0u
x130 unit_129 unit_130 vss rppd w=0.5u l=1.0u
x131 unit_130 unit_131 vss rppd w=0.5u l=1.0u
x132 unit_131 unit_132 vss rppd w=0.5u l=1.0u
x133 unit_132 unit_133 vss rppd w=0.5u l=1.0u
x134 unit_133 unit_134 vss rppd w=0.5u l=1.0u
x135 unit_134 unit_135 vss rppd w=0.5u l=1.0u
x136 unit_135 unit_136 vss rppd w=0.5u l=1.0u
x137 unit_136 unit_137 vss rppd w=0.5u l=1.0u
x138 unit_137 unit_138 vss rppd w=0.5u l=1.0u
x139 unit_138 unit_139 vss rppd w=0.5u l=1.0u
x140 unit_139 unit_140 vss rppd w=0.5u l=1.0u
x141 unit_140 unit_141 vss rppd w=0.5u l=1.0u
x142 unit_141 unit_142 vss rppd w=0.5u l=1.0u
x143 unit_142 unit_143 vss rppd w=0.5u l=1.0u
x144 unit_143 unit_144 vss rppd w=0.5u l=1.0u
x145 unit_144 unit_145 vss rppd w=0.5u l=1.0u
x146 unit_145 unit_146 vss rppd w=0.5u l=1.0u
x147 unit_146 unit_147 vss rppd w=0.5u l=1.0u
x148 unit_147 unit_148 vss rppd w=0.5u l=1.0u
x149 unit_148 unit_149 vss rppd w=0.5u l=1.0u
x150 unit_149 unit_150 vss rppd w=0.5u l=1.0u
x151 unit_150 unit_151 vss rppd w=0.5u l=1.0u
x152 unit_151 unit_152 vss rppd w=0.5u l=1.0u
x153 unit_152 unit_153 vss rppd w=0.5u l=1.0u
x154 unit_153 unit_154 vss rppd w=0.5u l=1.0u
x155 unit_154 unit_155 vss rppd w=0.5u l=1.0u
x156 unit_155 unit_156 vss rppd w=0.5u l=1.0u
x157 unit_156 unit_157 vss rppd w=0.5u l=1.0u
x158 unit_157 unit_158 vss rppd w=0.5u l=1.0u
x159 unit_158 unit_159 vss rppd w=0.5u l=1.0u
x160 unit_159 unit_160 vss rppd w=0.5u l=1.0u
x161 unit_160 unit_161 vss rppd w=0.5u l=1.0u
x162 unit_161 unit_162 vss rppd w=0.5u l=1.0u
x163 unit_162 unit_163 vss rppd w=0.5u l=1.0u
x164 unit_163 unit_164 vss rppd w=0.5u l=1.0u
x165 unit_164 unit_165 vss rppd w=0.5u l=1.0u
x166 unit_165 unit_166 vss rppd w=0.5u l=1.0u
x167 unit_166 unit_167 vss rppd w=0.5u l=1.0u
x168 unit_167 unit_168 vss rppd w=0.5u l=1.0u
x169 unit_168 unit_169 vss rppd w=0.5u l=1.0u
x170 unit_169 unit_170 vss rppd w=0.5u l=1.0u
x171 unit_170 unit_171 vss rppd w=0.5u l=1.0u
x172 unit_171 unit_172 vss rppd w=0.5u l=1.0u
x173 unit_172 unit_173 vss rppd w=0.5u l=1.0u
x174 unit_173 unit_174 vss rppd w=0.5u l=1.0u
x175 unit_174 unit_175 vss rppd w=0.5u l=1.0u
x176 unit_175 unit_176 vss rppd w=0.5u l=1.0u
x177 unit_176 unit_177 vss rppd w=0.5u l=1.0u
x178 unit_177 unit_178 vss rppd w=0.5u l=1.0u
x179 unit_178 unit_179 vss rppd w=0.5u l=1.0u
x180 unit_179 unit_180 vss rppd w=0.5u l=1.0u
x181 unit_180 unit_181 vss rppd w=0.5u l=1.0u
x182 unit_181 unit_182 vss rppd w=0.5u l=1.0u
x183 unit_182 unit_183 vss rppd w=0.5u l=1.0u
x184 unit_183 unit_184 vss rppd w=0.5u l=1.0u
x185 unit_184 unit_185 vss rppd w=0.5u l=1.0u
x186 unit_185 unit_186 vss rppd w=0.5u l=1.0u
x187 unit_186 unit_187 vss rppd w=0.5u l=1.0u
x188 unit_187 unit_188 vss rppd w=0.5u l=1.0u
x189 unit_188 unit_189 vss rppd w=0.5u l=1.0u
x190 unit_189 unit_190 vss rppd w=0.5u l=1.0u
x191 unit_190 unit_191 vss rppd w=0.5u l=1.0u
x192 unit_191 unit_192 vss rppd w=0.5u l=1.0u
x193 unit_192 unit_193 vss rppd w=0.5u l=1.0u
x194 unit_193 unit_194 vss rppd w=0.5u l=1.0u
x195 unit_194 unit_195 vss rppd w=0.5u l=1.0u
x196 unit_195 unit_196 vss rppd w=0.5u l=1.0u
x197 unit_196 unit_197 vss rppd w=0.5u l=1.0u
x198 unit_197 unit_198 vss rppd w=0.5u l=1.0u
x199 unit_198 unit_199 vss rppd w=0.5u l=1.0u
x200 unit_199 unit_200 vss rppd w=0.5u l=1.0u
x201 unit_200 unit_201 vss rppd w=0.5u l=1.0u
x202 unit_201 unit_202 vss rppd w=0.5u l=1.0u
x203 unit_202 unit_203 vss rppd w=0.5u l=1.0u
x204 unit_203 unit_204 vss rppd w=0.5u l=1.0u
x205 unit_204 unit_205 vss rppd w=0.5u l=1.0u
x206 unit_205 unit_206 vss rppd w=0.5u l=1.0u
x207 unit_206 unit_207 vss rppd w=0.5u l=1.0u
x208 unit_207 unit_208 vss rppd w=0.5u l=1.0u
x209 unit_208 unit_209 vss rppd w=0.5u l=1.0u
x210 unit_209 unit_210 vss rppd w=0.5u l=1.0u
x211 unit_210 unit_211 vss rppd w=0.5u l=1.0u
x212 unit_211 unit_212 vss rppd w=0.5u l=1.0u
x213 unit_212 unit_213 vss rppd w=0.5u l=1.0u
x214 unit_213 unit_214 vss rppd w=0.5u l=1.0u
x215 unit_214 unit_215 vss rppd w=0.5u l=1.0u
x216 unit_215 unit_216 vss rppd w=0.5u l=1.0u
x217 unit_216 unit_217 vss rppd w=0.5u l=1.0u
x218 unit_217 unit_218 vss rppd w=0.5u l=1.0u
x219 unit_218 unit_219 vss rppd w=0.5u l=1.0u
x220 unit_219 unit_220 vss rppd w=0.5u l=1.0u
x221 unit_220 unit_221 vss rppd w=0.5u l=1.0u
x222 unit_221 unit_222 vss rppd w=0.5u l=1.0u
x223 unit_222 unit_223 vss rppd w=0.5u l=1.0u
x224 unit_223 unit_224 vss rppd w=0.5u l=1.0u
x225 unit_224 unit_225 vss rppd w=0.5u l=1.0u
x226 unit_225 unit_226 vss rppd w=0.5u l=1.0u
x227 unit_226 unit_227 vss rppd w=0.5u l=1.0u
x228 unit_227 unit_228 vss rppd w=0.5u l=1.0u
x229 unit_228 unit_229 vss rppd w=0.5u l=1.0u
x230 unit_229 unit_230 vss rppd w=0.5u l=1.0u
x231 unit_230 unit_231 vss rppd w=0.5u l=1.0u
x232 unit_231 unit_232 vss rppd w=0.5u l=1.0u
x233 unit_232 unit_233 vss rppd w=0.5u l=1.0u
x234 unit_233 unit_234 vss rppd w=0.5u l=1.0u
x235 unit_234 unit_235 vss rppd w=0.5u l=1.0u
x236 unit_235 unit_236 vss rppd w=0.5u l=1.0u
x237 unit_236 unit_237 vss rppd w=0.5u l=1.0u
x238 unit_237 unit_238 vss rppd w=0.5u l=1.0u
x239 unit_238 unit_239 vss rppd w=0.5u l=1.0u
x240 unit_239 unit_240 vss rppd w=0.5u l=1.0u
x241 unit_240 unit_241 vss rppd w=0.5u l=1.0u
x242 unit_241 unit_242 vss rppd w=0.5u l=1.0u
x243 unit_242 unit_243 vss rppd w=0.5u l=1.0u
x244 unit_243 unit_244 vss rppd w=0.5u l=1.0u
x245 unit_244 unit_245 vss rppd w=0.5u l=1.0u
x246 unit_245 unit_246 vss rppd w=0.5u l=1.0u
x247 unit_246 unit_247 vss rppd w=0.5u l=1.0u
x248 unit_247 unit_248 vss rppd w=0.5u l=1.0u
x249 unit_248 unit_249 vss rppd w=0.5u l=1.0u
x250 unit_249 unit_250 vss rppd w=0.5u l=1.0u
x251 unit_250 unit_251 vss rppd w=0.5u l=1.0u
x252 unit_251 unit_252 vss rppd w=0.5u l=1.0u
x253 unit_252 unit_253 vss rppd w=0.5u l=1.0u
x254 unit_253 unit_254 vss rppd w=0.5u l=1.0u
x255 unit_254 unit_255 vss rppd w=0.5u l=1.0u
x256 unit_255 unit_256 vss rppd w=0.5u l=1.0u
x257 unit_256 unit_257 vss rppd w=0.5u l=1.0u
x258 unit_257 unit_258 vss rppd w=0.5u l=1.0u
x259 unit_258 unit_259 vss rppd w=0.5u l=1.0u
x260 unit_259 unit_260 vss rppd w=0.5u l=1.0u
x261 unit_260 unit_261 vss rppd w=0.5u l=1.0u
x262 unit_261 unit_262 vss rppd w=0.5u l=1.0u
x263 unit_262 unit_263 vss rppd w=0.5u l=1.0u
x264 unit_263 unit_264 vss rppd w=0.5u l=1.0u
x265 unit_264 unit_265 vss rppd w=0.5u l=1.0u
x266 unit_265 unit_266 vss rppd w=0.5u l=1.0u
x267 unit_266 unit_267 vss rppd w=0.5u l=1.0u
x268 unit_267 unit_268 vss rppd w=0.5u l=1.0u
x269 unit_268 unit_269 vss rppd w=0.5u l=1.0u
x270 unit_269 unit_270 vss rppd w=0.5u l=1.0u
x271 unit_270 unit_271 vss rppd w=0.5u l=1.0u
x272 unit_271 unit_272 vss rppd w=0.5u l=1.0u
x273 unit_272 unit_273 vss rppd w=0.5u l=1.0u
x274 unit_273 unit_274 vss rppd w=0.5u l=1.0u
x275 unit_274 unit_275 vss rppd w=0.5u l=1.0u
x276 unit_275 unit_276 vss rppd w=0.5u l=1.0u
x277 unit_276 unit_277 vss rppd w=0.5u l=1.0u
x278 unit_277 unit_278 vss rppd w=0.5u l=1.0u
x279 unit_278 unit_279 vss rppd w=0.5u l=1.0u
x280 unit_279 unit_280 vss rppd w=0.5u l=1.0u
x281 unit_280 unit_281 vss rppd w=0.5u l=1.0u
x282 unit_281 unit_282 vss rppd w=0.5u l=1.0u
x283 unit_282 unit_283 vss rppd w=0.5u l=1.0u
x284 unit_283 unit_284 vss rppd w=0.5u l=1.0u
x285 unit_284 unit_285 vss rppd w=0.5u l=1.0u
x286 unit_285 unit_286 vss rppd w=0.5u l=1.0u
x287 unit_286 unit_287 vss rppd w=0.5u l=1.0u
x288 unit_287 unit_288 vss rppd w=0.5u l=1.0u
x289 unit_288 unit_289 vss rppd w=0.5u l=1.0u
x290 unit_289 unit_290 vss rppd w=0.5u l=1.0u
x291 unit_290 unit_291 vss rppd w=0.5u l=1.0u
x292 unit_291 unit_292 vss rppd w=0.5u l=1.0u
x293 unit_292 unit_293 vss rppd w=0.5u l=1.0u
x294 unit_293 unit_294 vss rppd w=0.5u l=1.0u
x295 unit_294 unit_295 vss rppd w=0.5u l=1.0u
x296 unit_295 unit_296 vss rppd w=0.5u l=1.0u
x297 unit_296 unit_297 vss rppd w=0.5u l=1.0u
x298 unit_297 unit_298 vss rppd w=0.5u l=1.0u
x299 unit_298 unit_299 vss rppd w=0.5u l=1.0u
x300 unit_299 unit_300 vss rppd w=0.5u l=1.0u
x301 unit_300 unit_301 vss rppd w=0.5u l=1.0u
x302 unit_301 unit_302 vss rppd w=0.5u l=1.0u
x303 unit_302 unit_303 vss rppd w=0.5u l=1.0u
x304 unit_303 unit_304 vss rppd w=0.5u l=1.0u
x305 unit_304 unit_305 vss rppd w=0.5u l=1.0u
x306 unit_305 unit_306 vss rppd w=0.5u l=1.0u
x307 unit_306 unit_307 vss rppd w=0.5u l=1.0u
x308 unit_307 unit_308 vss rppd w=0.5u l=1.0u
x309 unit_308 unit_309 vss rppd w=0.5u l=1.0u
x310 unit_309 unit_310 vss rppd w=0.5u l=1.0u
x311 unit_310 unit_311 vss rppd w=0.5u l=1.0u
x312 unit_311 unit_312 vss rppd w=0.5u l=1.0u
x313 unit_312 unit_313 vss rppd w=0.5u l=1.0u
x314 unit_313 unit_314 vss rppd w=0.5u l=1.0u
x315 unit_314 unit_315 vss rppd w=0.5u l=1.0u
x316 unit_315 unit_316 vss rppd w=0.5u l=1.0u
x317 unit_316 unit_317 vss rppd w=0.5u l=1.0u
x318 unit_317 unit_318 vss rppd w=0.5u l=1.0u
x319 unit_318 unit_319 vss rppd w=0.5u l=1.0u
x320 unit_319 unit_320 vss rppd w=0.5u l=1.0u
x321 unit_320 unit_321 vss rppd w=0.5u l=1.0u
x322 unit_321 unit_322 vss rppd w=0.5u l=1.0u
x323 unit_322 unit_323 vss rppd w=0.5u l=1.0u
x324 unit_323 unit_324 vss rppd w=0.5u l=1.0u
x325 unit_324 unit_325 vss rppd w=0.5u l=1.0u
x326 unit_325 unit_326 vss rppd w=0.5u l=1.0u
x327 unit_326 unit_327 vss rppd w=0.5u l=1.0u
x328 unit_327 unit_328 vss rppd w=0.5u l=1.0u
x329 unit_328 unit_329 vss rppd w=0.5u l=1.0u
x330 unit_329 unit_330 vss rppd w=0.5u l=1.0u
x331 unit_330 unit_331 vss rppd w=0.5u l=1.0u
x332 unit_331 unit_332 vss rppd w=0.5u l=1.0u
x333 unit_332 unit_333 vss rppd w=0.5u l=1.0u
x334 unit_333 unit_334 vss rppd w=0.5u l=1.0u
x335 unit_334 unit_335 vss rppd w=0.5u l=1.0u
x336 unit_335 unit_336 vss rppd w=0.5u l=1.0u
x337 unit_336 unit_337 vss rppd w=0.5u l=1.0u
x338 unit_337 unit_338 vss rppd w=0.5u l=1.0u
x339 unit_338 unit_339 vss rppd w=0.5u l=1.0u
x340 unit_339 unit_340 vss rppd w=0.5u l=1.0u
x341 unit_340 unit_341 vss rppd w=0.5u l=1.0u
x342 unit_341 unit_342 vss rppd w=0.5u l=1.0u
x343 unit_342 unit_343 vss rppd w=0.5u l=1.0u
x344 unit_343 unit_344 vss rppd w=0.5u l=1.0u
x345 unit_344 unit_345 vss rppd w=0.5u l=1.0u
x346 unit_345 unit_346 vss rppd w=0.5u l=1.0u
x347 unit_346 unit_347 vss rppd w=0.5u l=1.0u
x348 unit_347 unit_348 vss rppd w=0.5u l=1.0u
x349 unit_348 unit_349 vss rppd w=0.5u l=1.0u
x350 unit_349 unit_350 vss rppd w=0.5u l=1.0u
x351 unit_350 unit_351 vss rppd w=0.5u l=1.0u
x352 unit_351 unit_352 vss rppd w=0.5u l=1.0u
x353 unit_352 unit_353 vss rppd w=0.5u l=1.0u
x354 unit_353 unit_354 vss rppd w=0.5u l=1.0u
x355 unit_354 unit_355 vss rppd w=0.5u l=1.0u
x356 unit_355 unit_356 vss rppd w=0.5u l=1.0u
x357 unit_356 unit_357 vss rppd w=0.5u l=1.0u
x358 unit_357 unit_358 vss rppd w=0.5u l=1.0u
x359 unit_358 unit_359 vss rppd w=0.5u l=1.0u
x360 unit_359 unit_360 vss rppd w=0.5u l=1.0u
x361 unit_360 unit_361 vss rppd w=0.5u l=1.0u
x362 unit_361 unit_362 vss rppd w=0.5u l=1.0u
x363 unit_362 unit_363 vss rppd w=0.5u l=1.0u
x364 unit_363 unit_364 vss rppd w=0.5u l=1.0u
x365 unit_364 unit_365 vss rppd w=0.5u l=1.0u
x366 unit_365 unit_366 vss rppd w=0.5u l=1.0u
x367 unit_366 unit_367 vss rppd w=0.5u l=1.0u
x368 unit_367 unit_368 vss rppd w=0.5u l=1.0u
xrsil unit_368 bottom vss rsil w=1.0u l=766.236u
.ends vitane_core_r2_lower

* r3_main, 185 units, R3 above the trim, 200 units in all at code 10000
.subckt vitane_core_r3_main top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
x002 unit_001 unit_002 vss rppd w=0.5u l=1.0u
x003 unit_002 unit_003 vss rppd w=0.5u l=1.0u
x004 unit_003 unit_004 vss rppd w=0.5u l=1.0u
x005 unit_004 unit_005 vss rppd w=0.5u l=1.0u
x006 unit_005 unit_006 vss rppd w=0.5u l=1.0u
x007 unit_006 unit_007 vss rppd w=0.5u l=1.0u
x008 unit_007 unit_008 vss rppd w=0.5u l=1.0u
x009 unit_008 unit_009 vss rppd w=0.5u l=1.0u
x010 unit_009 unit_010 vss rppd w=0.5u l=1.0u
x011 unit_010 unit_011 vss rppd w=0.5u l=1.0u
x012 unit_011 unit_012 vss rppd w=0.5u l=1.0u
x013 unit_012 unit_013 vss rppd w=0.5u l=1.0u
x014 unit_013 unit_014 vss rppd w=0.5u l=1.0u
x015 unit_014 unit_015 vss rppd w=0.5u l=1.0u
x016 unit_015 unit_016 vss rppd w=0.5u l=1.0u
x017 unit_016 unit_017 vss rppd w=0.5u l=1.0u
x018 unit_017 unit_018 vss rppd w=0.5u l=1.0u
x019 unit_018 unit_019 vss rppd w=0.5u l=1.0u
x020 unit_019 unit_020 vss rppd w=0.5u l=1.0u
x021 unit_020 unit_021 vss rppd w=0.5u l=1.0u
x022 unit_021 unit_022 vss rppd w=0.5u l=1.0u
x023 unit_022 unit_023 vss rppd w=0.5u l=1.0u
x024 unit_023 unit_024 vss rppd w=0.5u l=1.0u
x025 unit_024 unit_025 vss rppd w=0.5u l=1.0u
x026 unit_025 unit_026 vss rppd w=0.5u l=1.0u
x027 unit_026 unit_027 vss rppd w=0.5u l=1.0u
x028 unit_027 unit_028 vss rppd w=0.5u l=1.0u
x029 unit_028 unit_029 vss rppd w=0.5u l=1.0u
x030 unit_029 unit_030 vss rppd w=0.5u l=1.0u
x031 unit_030 unit_031 vss rppd w=0.5u l=1.0u
x032 unit_031 unit_032 vss rppd w=0.5u l=1.0u
x033 unit_032 unit_033 vss rppd w=0.5u l=1.0u
x034 unit_033 unit_034 vss rppd w=0.5u l=1.0u
x035 unit_034 unit_035 vss rppd w=0.5u l=1.0u
x036 unit_035 unit_036 vss rppd w=0.5u l=1.0u
x037 unit_036 unit_037 vss rppd w=0.5u l=1.0u
x038 unit_037 unit_038 vss rppd w=0.5u l=1.0u
x039 unit_038 unit_039 vss rppd w=0.5u l=1.0u
x040 unit_039 unit_040 vss rppd w=0.5u l=1.0u
x041 unit_040 unit_041 vss rppd w=0.5u l=1.0u
x042 unit_041 unit_042 vss rppd w=0.5u l=1.0u
x043 unit_042 unit_043 vss rppd w=0.5u l=1.0u
x044 unit_043 unit_044 vss rppd w=0.5u l=1.0u
x045 unit_044 unit_045 vss rppd w=0.5u l=1.0u
x046 unit_045 unit_046 vss rppd w=0.5u l=1.0u
x047 unit_046 unit_047 vss rppd w=0.5u l=1.0u
x048 unit_047 unit_048 vss rppd w=0.5u l=1.0u
x049 unit_048 unit_049 vss rppd w=0.5u l=1.0u
x050 unit_049 unit_050 vss rppd w=0.5u l=1.0u
x051 unit_050 unit_051 vss rppd w=0.5u l=1.0u
x052 unit_051 unit_052 vss rppd w=0.5u l=1.0u
x053 unit_052 unit_053 vss rppd w=0.5u l=1.0u
x054 unit_053 unit_054 vss rppd w=0.5u l=1.0u
x055 unit_054 unit_055 vss rppd w=0.5u l=1.0u
x056 unit_055 unit_056 vss rppd w=0.5u l=1.0u
x057 unit_056 unit_057 vss rppd w=0.5u l=1.0u
x058 unit_057 unit_058 vss rppd w=0.5u l=1.0u
x059 unit_058 unit_059 vss rppd w=0.5u l=1.0u
x060 unit_059 unit_060 vss rppd w=0.5u l=1.0u
x061 unit_060 unit_061 vss rppd w=0.5u l=1.0u
x062 unit_061 unit_062 vss rppd w=0.5u l=1.0u
x063 unit_062 unit_063 vss rppd w=0.5u l=1.0u
x064 unit_063 unit_064 vss rppd w=0.5u l=1.0u
x065 unit_064 unit_065 vss rppd w=0.5u l=1.0u
x066 unit_065 unit_066 vss rppd w=0.5u l=1.0u
x067 unit_066 unit_067 vss rppd w=0.5u l=1.0u
x068 unit_067 unit_068 vss rppd w=0.5u l=1.0u
x069 unit_068 unit_069 vss rppd w=0.5u l=1.0u
x070 unit_069 unit_070 vss rppd w=0.5u l=1.0u
x071 unit_070 unit_071 vss rppd w=0.5u l=1.0u
x072 unit_071 unit_072 vss rppd w=0.5u l=1.0u
x073 unit_072 unit_073 vss rppd w=0.5u l=1.0u
x074 unit_073 unit_074 vss rppd w=0.5u l=1.0u
x075 unit_074 unit_075 vss rppd w=0.5u l=1.0u
x076 unit_075 unit_076 vss rppd w=0.5u l=1.0u
x077 unit_076 unit_077 vss rppd w=0.5u l=1.0u
x078 unit_077 unit_078 vss rppd w=0.5u l=1.0u
x079 unit_078 unit_079 vss rppd w=0.5u l=1.0u
x080 unit_079 unit_080 vss rppd w=0.5u l=1.0u
x081 unit_080 unit_081 vss rppd w=0.5u l=1.0u
x082 unit_081 unit_082 vss rppd w=0.5u l=1.0u
x083 unit_082 unit_083 vss rppd w=0.5u l=1.0u
x084 unit_083 unit_084 vss rppd w=0.5u l=1.0u
x085 unit_084 unit_085 vss rppd w=0.5u l=1.0u
x086 unit_085 unit_086 vss rppd w=0.5u l=1.0u
x087 unit_086 unit_087 vss rppd w=0.5u l=1.0u
x088 unit_087 unit_088 vss rppd w=0.5u l=1.0u
x089 unit_088 unit_089 vss rppd w=0.5u l=1.0u
x090 unit_089 unit_090 vss rppd w=0.5u l=1.0u
x091 unit_090 unit_091 vss rppd w=0.5u l=1.0u
x092 unit_091 unit_092 vss rppd w=0.5u l=1.0u
x093 unit_092 unit_093 vss rppd w=0.5u l=1.0u
x094 unit_093 unit_094 vss rppd w=0.5u l=1.0u
x095 unit_094 unit_095 vss rppd w=0.5u l=1.0u
x096 unit_095 unit_096 vss rppd w=0.5u l=1.0u
x097 unit_096 unit_097 vss rppd w=0.5u l=1.0u
x098 unit_097 unit_098 vss rppd w=0.5u l=1.0u
x099 unit_098 unit_099 vss rppd w=0.5u l=1.0u
x100 unit_099 unit_100 vss rppd w=0.5u l=1.0u
x101 unit_100 unit_101 vss rppd w=0.5u l=1.0u
x102 unit_101 unit_102 vss rppd w=0.5u l=1.0u
x103 unit_102 unit_103 vss rppd w=0.5u l=1.0u
x104 unit_103 unit_104 vss rppd w=0.5u l=1.0u
x105 unit_104 unit_105 vss rppd w=0.5u l=1.0u
x106 unit_105 unit_106 vss rppd w=0.5u l=1.0u
x107 unit_106 unit_107 vss rppd w=0.5u l=1.0u
x108 unit_107 unit_108 vss rppd w=0.5u l=1.0u
x109 unit_108 unit_109 vss rppd w=0.5u l=1.0u
x110 unit_109 unit_110 vss rppd w=0.5u l=1.0u
x111 unit_110 unit_111 vss rppd w=0.5u l=1.0u
x112 unit_111 unit_112 vss rppd w=0.5u l=1.0u
x113 unit_112 unit_113 vss rppd w=0.5u l=1.0u
x114 unit_113 unit_114 vss rppd w=0.5u l=1.0u
x115 unit_114 unit_115 vss rppd w=0.5u l=1.0u
x116 unit_115 unit_116 vss rppd w=0.5u l=1.0u
x117 unit_116 unit_117 vss rppd w=0.5u l=1.0u
x118 unit_117 unit_118 vss rppd w=0.5u l=1.0u
x119 unit_118 unit_119 vss rppd w=0.5u l=1.0u
x120 unit_119 unit_120 vss rppd w=0.5u l=1.0u
x121 unit_120 unit_121 vss rppd w=0.5u l=1.0u
x122 unit_121 unit_122 vss rppd w=0.5u l=1.0u
x123 unit_122 unit_123 vss rppd w=0.5u l=1.0u
x124 unit_123 unit_124 vss rppd w=0.5u l=1.0u
x125 unit_124 unit_125 vss rppd w=0.5u l=1.0u
x126 unit_125 unit_126 vss rppd w=0.5u l=1.0u
x127 unit_126 unit_127 vss rppd w=0.5u l=1.0u
x128 unit_127 unit_128 vss rppd w=0.5u l=1.0u
x129 unit_128 unit_129 vss rppd w=0.5u l=1.0u
x130 unit_129 unit_130 vss rppd w=0.5u l=1.0u
x131 unit_130 unit_131 vss rppd w=0.5u l=1.0u
x132 unit_131 unit_132 vss rppd w=0.5u l=1.0u
x133 unit_132 unit_133 vss rppd w=0.5u l=1.0u
x134 unit_133 unit_134 vss rppd w=0.5u l=1.0u
x135 unit_134 unit_135 vss rppd w=0.5u l=1.0u
x136 unit_135 unit_136 vss rppd w=0.5u l=1.0u
x137 unit_136 unit_137 vss rppd w=0.5u l=1.0u
x138 unit_137 unit_138 vss rppd w=0.5u l=1.0u
x139 unit_138 unit_139 vss rppd w=0.5u l=1.0u
x140 unit_139 unit_140 vss rppd w=0.5u l=1.0u
x141 unit_140 unit_141 vss rppd w=0.5u l=1.0u
x142 unit_141 unit_142 vss rppd w=0.5u l=1.0u
x143 unit_142 unit_143 vss rppd w=0.5u l=1.0u
x144 unit_143 unit_144 vss rppd w=0.5u l=1.0u
x145 unit_144 unit_145 vss rppd w=0.5u l=1.0u
x146 unit_145 unit_146 vss rppd w=0.5u l=1.0u
x147 unit_146 unit_147 vss rppd w=0.5u l=1.0u
x148 unit_147 unit_148 vss rppd w=0.5u l=1.0u
x149 unit_148 unit_149 vss rppd w=0.5u l=1.0u
x150 unit_149 unit_150 vss rppd w=0.5u l=1.0u
x151 unit_150 unit_151 vss rppd w=0.5u l=1.0u
x152 unit_151 unit_152 vss rppd w=0.5u l=1.0u
x153 unit_152 unit_153 vss rppd w=0.5u l=1.0u
x154 unit_153 unit_154 vss rppd w=0.5u l=1.0u
x155 unit_154 unit_155 vss rppd w=0.5u l=1.0u
x156 unit_155 unit_156 vss rppd w=0.5u l=1.0u
x157 unit_156 unit_157 vss rppd w=0.5u l=1.0u
x158 unit_157 unit_158 vss rppd w=0.5u l=1.0u
x159 unit_158 unit_159 vss rppd w=0.5u l=1.0u
x160 unit_159 unit_160 vss rppd w=0.5u l=1.0u
x161 unit_160 unit_161 vss rppd w=0.5u l=1.0u
x162 unit_161 unit_162 vss rppd w=0.5u l=1.0u
x163 unit_162 unit_163 vss rppd w=0.5u l=1.0u
x164 unit_163 unit_164 vss rppd w=0.5u l=1.0u
x165 unit_164 unit_165 vss rppd w=0.5u l=1.0u
x166 unit_165 unit_166 vss rppd w=0.5u l=1.0u
x167 unit_166 unit_167 vss rppd w=0.5u l=1.0u
x168 unit_167 unit_168 vss rppd w=0.5u l=1.0u
x169 unit_168 unit_169 vss rppd w=0.5u l=1.0u
x170 unit_169 unit_170 vss rppd w=0.5u l=1.0u
x171 unit_170 unit_171 vss rppd w=0.5u l=1.0u
x172 unit_171 unit_172 vss rppd w=0.5u l=1.0u
x173 unit_172 unit_173 vss rppd w=0.5u l=1.0u
x174 unit_173 unit_174 vss rppd w=0.5u l=1.0u
x175 unit_174 unit_175 vss rppd w=0.5u l=1.0u
x176 unit_175 unit_176 vss rppd w=0.5u l=1.0u
x177 unit_176 unit_177 vss rppd w=0.5u l=1.0u
x178 unit_177 unit_178 vss rppd w=0.5u l=1.0u
x179 unit_178 unit_179 vss rppd w=0.5u l=1.0u
x180 unit_179 unit_180 vss rppd w=0.5u l=1.0u
x181 unit_180 unit_181 vss rppd w=0.5u l=1.0u
x182 unit_181 unit_182 vss rppd w=0.5u l=1.0u
x183 unit_182 unit_183 vss rppd w=0.5u l=1.0u
x184 unit_183 unit_184 vss rppd w=0.5u l=1.0u
x185 unit_184 unit_185 vss rppd w=0.5u l=1.0u
xrsil unit_185 bottom vss rsil w=1.0u l=384.566u
.ends vitane_core_r3_main

* r3_bit4, 16 units, trim bit 4, one unit is 0.5 % of vref
.subckt vitane_core_r3_bit4 top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
x002 unit_001 unit_002 vss rppd w=0.5u l=1.0u
x003 unit_002 unit_003 vss rppd w=0.5u l=1.0u
x004 unit_003 unit_004 vss rppd w=0.5u l=1.0u
x005 unit_004 unit_005 vss rppd w=0.5u l=1.0u
x006 unit_005 unit_006 vss rppd w=0.5u l=1.0u
x007 unit_006 unit_007 vss rppd w=0.5u l=1.0u
x008 unit_007 unit_008 vss rppd w=0.5u l=1.0u
x009 unit_008 unit_009 vss rppd w=0.5u l=1.0u
x010 unit_009 unit_010 vss rppd w=0.5u l=1.0u
x011 unit_010 unit_011 vss rppd w=0.5u l=1.0u
x012 unit_011 unit_012 vss rppd w=0.5u l=1.0u
x013 unit_012 unit_013 vss rppd w=0.5u l=1.0u
x014 unit_013 unit_014 vss rppd w=0.5u l=1.0u
x015 unit_014 unit_015 vss rppd w=0.5u l=1.0u
x016 unit_015 unit_016 vss rppd w=0.5u l=1.0u
xrsil unit_016 bottom vss rsil w=1.0u l=32.095u
.ends vitane_core_r3_bit4

* r3_bit3, 8 units, trim bit 3, one unit is 0.5 % of vref
.subckt vitane_core_r3_bit3 top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
x002 unit_001 unit_002 vss rppd w=0.5u l=1.0u
x003 unit_002 unit_003 vss rppd w=0.5u l=1.0u
x004 unit_003 unit_004 vss rppd w=0.5u l=1.0u
x005 unit_004 unit_005 vss rppd w=0.5u l=1.0u
x006 unit_005 unit_006 vss rppd w=0.5u l=1.0u
x007 unit_006 unit_007 vss rppd w=0.5u l=1.0u
x008 unit_007 unit_008 vss rppd w=0.5u l=1.0u
xrsil unit_008 bottom vss rsil w=1.0u l=15.410u
.ends vitane_core_r3_bit3

* r3_bit2, 4 units, trim bit 2, one unit is 0.5 % of vref
.subckt vitane_core_r3_bit2 top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
x002 unit_001 unit_002 vss rppd w=0.5u l=1.0u
x003 unit_002 unit_003 vss rppd w=0.5u l=1.0u
x004 unit_003 unit_004 vss rppd w=0.5u l=1.0u
xrsil unit_004 bottom vss rsil w=1.0u l=7.067u
.ends vitane_core_r3_bit2

* r3_bit1, 2 units, trim bit 1, one unit is 0.5 % of vref
.subckt vitane_core_r3_bit1 top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
x002 unit_001 unit_002 vss rppd w=0.5u l=1.0u
xrsil unit_002 bottom vss rsil w=1.0u l=2.896u
.ends vitane_core_r3_bit1

* r3_bit0, 1 units, trim bit 0, one unit is 0.5 % of vref
.subckt vitane_core_r3_bit0 top bottom vss
x001 top unit_001 vss rppd w=0.5u l=1.0u
xrsil unit_001 bottom vss rsil w=1.0u l=0.810u
.ends vitane_core_r3_bit0

.subckt vitane_core vdd vss vg va vb vref ibn va_tap r3_4 r3_3 r3_2 r3_1 r3_0

* PMOS mirror, 1.5 uA a unit
* Units are 16.0 / 8.0 um, four times the first cut's area, with about 1 pF of gate
* each. Each source has 224.0 um of rppd, about 117 kohm and 175 mV. The wide unit
* sits nearer weak inversion, so its saturation voltage falls to 0.18 V, and M3, whose drain sits
* at vref, keeps 0.13 V above it at ff, 1.08 V, 85 C, where the 8 / 8 um unit kept 0.11 V. That
* margin sets the supply rejection there. The longer degeneration gives back part of the gate
* voltage that the width saves, so vg sits 42 mV higher than with the 8 / 8 um unit rather than
* 70 mV, which keeps the start-up's xzero, whose gate is on vg and source on vref, further off.
* The degeneration and the area also take the noise current down.
xm1_1 va vg m1_source_1 vdd sg13_lv_pmos w=16.0u l=8.0u ng=1
xm1_degeneration_1 vdd m1_source_1 vss rppd w=0.5u l=224.0u
xm1_2 va vg m1_source_2 vdd sg13_lv_pmos w=16.0u l=8.0u ng=1
xm1_degeneration_2 vdd m1_source_2 vss rppd w=0.5u l=224.0u
xm2_1 vb vg m2_source_1 vdd sg13_lv_pmos w=16.0u l=8.0u ng=1
xm2_degeneration_1 vdd m2_source_1 vss rppd w=0.5u l=224.0u
xm2_2 vb vg m2_source_2 vdd sg13_lv_pmos w=16.0u l=8.0u ng=1
xm2_degeneration_2 vdd m2_source_2 vss rppd w=0.5u l=224.0u
xm3_1 vref vg m3_source_1 vdd sg13_lv_pmos w=16.0u l=8.0u ng=1
xm3_degeneration_1 vdd m3_source_1 vss rppd w=0.5u l=224.0u
xm3_2 vref vg m3_source_2 vdd sg13_lv_pmos w=16.0u l=8.0u ng=1
xm3_degeneration_2 vdd m3_source_2 vss rppd w=0.5u l=224.0u
xm3_3 vref vg m3_source_3 vdd sg13_lv_pmos w=16.0u l=8.0u ng=1
xm3_degeneration_3 vdd m3_source_3 vss rppd w=0.5u l=224.0u
xm4_1 ibn vg m4_source_1 vdd sg13_lv_pmos w=16.0u l=8.0u ng=1
xm4_degeneration_1 vdd m4_source_1 vss rppd w=0.5u l=224.0u

* Q1, 16 units, separate instances for their own mismatch draws
* Each npn13G2 is a diode with base and collector on the anode and the emitter on vss.
* Self-heating is off because at under 0.1 uA a unit it is negligible, and its thermal
* node stalls the transient at zero current during the supply ramp.
xq1_001 va va vss vss npn13G2 Nx=1 selft=0
xq1_002 va va vss vss npn13G2 Nx=1 selft=0
xq1_003 va va vss vss npn13G2 Nx=1 selft=0
xq1_004 va va vss vss npn13G2 Nx=1 selft=0
xq1_005 va va vss vss npn13G2 Nx=1 selft=0
xq1_006 va va vss vss npn13G2 Nx=1 selft=0
xq1_007 va va vss vss npn13G2 Nx=1 selft=0
xq1_008 va va vss vss npn13G2 Nx=1 selft=0
xq1_009 va va vss vss npn13G2 Nx=1 selft=0
xq1_010 va va vss vss npn13G2 Nx=1 selft=0
xq1_011 va va vss vss npn13G2 Nx=1 selft=0
xq1_012 va va vss vss npn13G2 Nx=1 selft=0
xq1_013 va va vss vss npn13G2 Nx=1 selft=0
xq1_014 va va vss vss npn13G2 Nx=1 selft=0
xq1_015 va va vss vss npn13G2 Nx=1 selft=0
xq1_016 va va vss vss npn13G2 Nx=1 selft=0

* Q2, 128 units, 8 times Q1
xq2_001 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_002 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_003 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_004 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_005 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_006 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_007 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_008 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_009 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_010 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_011 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_012 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_013 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_014 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_015 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_016 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_017 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_018 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_019 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_020 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_021 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_022 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_023 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_024 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_025 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_026 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_027 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_028 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_029 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_030 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_031 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_032 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_033 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_034 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_035 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_036 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_037 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_038 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_039 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_040 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_041 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_042 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_043 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_044 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_045 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_046 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_047 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_048 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_049 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_050 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_051 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_052 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_053 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_054 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_055 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_056 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_057 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_058 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_059 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_060 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_061 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_062 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_063 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_064 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_065 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_066 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_067 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_068 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_069 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_070 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_071 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_072 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_073 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_074 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_075 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_076 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_077 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_078 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_079 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_080 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_081 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_082 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_083 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_084 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_085 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_086 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_087 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_088 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_089 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_090 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_091 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_092 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_093 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_094 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_095 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_096 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_097 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_098 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_099 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_100 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_101 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_102 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_103 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_104 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_105 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_106 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_107 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_108 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_109 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_110 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_111 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_112 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_113 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_114 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_115 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_116 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_117 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_118 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_119 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_120 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_121 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_122 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_123 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_124 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_125 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_126 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_127 q2 q2 vss vss npn13G2 Nx=1 selft=0
xq2_128 q2 q2 vss vss npn13G2 Nx=1 selft=0

* Resistors
xr1 vb q2 vss vitane_core_r1
xr2a_upper va va_tap vss vitane_core_r2_upper
xr2a_lower va_tap vss vss vitane_core_r2_lower
xr2b_upper vb r2b_tap vss vitane_core_r2_upper
xr2b_lower r2b_tap vss vss vitane_core_r2_lower
xr3_main vref r3_4 vss vitane_core_r3_main
xr3_bit4 r3_4 r3_3 vss vitane_core_r3_bit4
xr3_bit3 r3_3 r3_2 vss vitane_core_r3_bit3
xr3_bit2 r3_2 r3_1 vss vitane_core_r3_bit2
xr3_bit1 r3_1 r3_0 vss vitane_core_r3_bit1
xr3_bit0 r3_0 vss vss vitane_core_r3_bit0

.ends vitane_core
