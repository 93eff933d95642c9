* nr_rarray: rppd unit strings of nr_core (written by scripts/gen_arrays.py, do not edit)
* R is 16 units from B to C, L R is 127 units from VBG to D
.subckt nr_rarray B C VBG D VSSA
xr_000 B r1 VSSA rppd w=2u l=8.5u b=0
xr_001 r1 r2 VSSA rppd w=2u l=8.5u b=0
xr_002 r2 r3 VSSA rppd w=2u l=8.5u b=0
xr_003 r3 r4 VSSA rppd w=2u l=8.5u b=0
xr_004 r4 r5 VSSA rppd w=2u l=8.5u b=0
xr_005 r5 r6 VSSA rppd w=2u l=8.5u b=0
xr_006 r6 r7 VSSA rppd w=2u l=8.5u b=0
xr_007 r7 r8 VSSA rppd w=2u l=8.5u b=0
xr_008 r8 r9 VSSA rppd w=2u l=8.5u b=0
xr_009 r9 r10 VSSA rppd w=2u l=8.5u b=0
xr_010 r10 r11 VSSA rppd w=2u l=8.5u b=0
xr_011 r11 r12 VSSA rppd w=2u l=8.5u b=0
xr_012 r12 r13 VSSA rppd w=2u l=8.5u b=0
xr_013 r13 r14 VSSA rppd w=2u l=8.5u b=0
xr_014 r14 r15 VSSA rppd w=2u l=8.5u b=0
xr_015 r15 C VSSA rppd w=2u l=8.5u b=0
xlr_000 VBG lr1 VSSA rppd w=2u l=8.5u b=0
xlr_001 lr1 lr2 VSSA rppd w=2u l=8.5u b=0
xlr_002 lr2 lr3 VSSA rppd w=2u l=8.5u b=0
xlr_003 lr3 lr4 VSSA rppd w=2u l=8.5u b=0
xlr_004 lr4 lr5 VSSA rppd w=2u l=8.5u b=0
xlr_005 lr5 lr6 VSSA rppd w=2u l=8.5u b=0
xlr_006 lr6 lr7 VSSA rppd w=2u l=8.5u b=0
xlr_007 lr7 lr8 VSSA rppd w=2u l=8.5u b=0
xlr_008 lr8 lr9 VSSA rppd w=2u l=8.5u b=0
xlr_009 lr9 lr10 VSSA rppd w=2u l=8.5u b=0
xlr_010 lr10 lr11 VSSA rppd w=2u l=8.5u b=0
xlr_011 lr11 lr12 VSSA rppd w=2u l=8.5u b=0
xlr_012 lr12 lr13 VSSA rppd w=2u l=8.5u b=0
xlr_013 lr13 lr14 VSSA rppd w=2u l=8.5u b=0
xlr_014 lr14 lr15 VSSA rppd w=2u l=8.5u b=0
xlr_015 lr15 lr16 VSSA rppd w=2u l=8.5u b=0
xlr_016 lr16 lr17 VSSA rppd w=2u l=8.5u b=0
xlr_017 lr17 lr18 VSSA rppd w=2u l=8.5u b=0
xlr_018 lr18 lr19 VSSA rppd w=2u l=8.5u b=0
xlr_019 lr19 lr20 VSSA rppd w=2u l=8.5u b=0
xlr_020 lr20 lr21 VSSA rppd w=2u l=8.5u b=0
xlr_021 lr21 lr22 VSSA rppd w=2u l=8.5u b=0
xlr_022 lr22 lr23 VSSA rppd w=2u l=8.5u b=0
xlr_023 lr23 lr24 VSSA rppd w=2u l=8.5u b=0
xlr_024 lr24 lr25 VSSA rppd w=2u l=8.5u b=0
xlr_025 lr25 lr26 VSSA rppd w=2u l=8.5u b=0
xlr_026 lr26 lr27 VSSA rppd w=2u l=8.5u b=0
xlr_027 lr27 lr28 VSSA rppd w=2u l=8.5u b=0
xlr_028 lr28 lr29 VSSA rppd w=2u l=8.5u b=0
xlr_029 lr29 lr30 VSSA rppd w=2u l=8.5u b=0
xlr_030 lr30 lr31 VSSA rppd w=2u l=8.5u b=0
xlr_031 lr31 lr32 VSSA rppd w=2u l=8.5u b=0
xlr_032 lr32 lr33 VSSA rppd w=2u l=8.5u b=0
xlr_033 lr33 lr34 VSSA rppd w=2u l=8.5u b=0
xlr_034 lr34 lr35 VSSA rppd w=2u l=8.5u b=0
xlr_035 lr35 lr36 VSSA rppd w=2u l=8.5u b=0
xlr_036 lr36 lr37 VSSA rppd w=2u l=8.5u b=0
xlr_037 lr37 lr38 VSSA rppd w=2u l=8.5u b=0
xlr_038 lr38 lr39 VSSA rppd w=2u l=8.5u b=0
xlr_039 lr39 lr40 VSSA rppd w=2u l=8.5u b=0
xlr_040 lr40 lr41 VSSA rppd w=2u l=8.5u b=0
xlr_041 lr41 lr42 VSSA rppd w=2u l=8.5u b=0
xlr_042 lr42 lr43 VSSA rppd w=2u l=8.5u b=0
xlr_043 lr43 lr44 VSSA rppd w=2u l=8.5u b=0
xlr_044 lr44 lr45 VSSA rppd w=2u l=8.5u b=0
xlr_045 lr45 lr46 VSSA rppd w=2u l=8.5u b=0
xlr_046 lr46 lr47 VSSA rppd w=2u l=8.5u b=0
xlr_047 lr47 lr48 VSSA rppd w=2u l=8.5u b=0
xlr_048 lr48 lr49 VSSA rppd w=2u l=8.5u b=0
xlr_049 lr49 lr50 VSSA rppd w=2u l=8.5u b=0
xlr_050 lr50 lr51 VSSA rppd w=2u l=8.5u b=0
xlr_051 lr51 lr52 VSSA rppd w=2u l=8.5u b=0
xlr_052 lr52 lr53 VSSA rppd w=2u l=8.5u b=0
xlr_053 lr53 lr54 VSSA rppd w=2u l=8.5u b=0
xlr_054 lr54 lr55 VSSA rppd w=2u l=8.5u b=0
xlr_055 lr55 lr56 VSSA rppd w=2u l=8.5u b=0
xlr_056 lr56 lr57 VSSA rppd w=2u l=8.5u b=0
xlr_057 lr57 lr58 VSSA rppd w=2u l=8.5u b=0
xlr_058 lr58 lr59 VSSA rppd w=2u l=8.5u b=0
xlr_059 lr59 lr60 VSSA rppd w=2u l=8.5u b=0
xlr_060 lr60 lr61 VSSA rppd w=2u l=8.5u b=0
xlr_061 lr61 lr62 VSSA rppd w=2u l=8.5u b=0
xlr_062 lr62 lr63 VSSA rppd w=2u l=8.5u b=0
xlr_063 lr63 lr64 VSSA rppd w=2u l=8.5u b=0
xlr_064 lr64 lr65 VSSA rppd w=2u l=8.5u b=0
xlr_065 lr65 lr66 VSSA rppd w=2u l=8.5u b=0
xlr_066 lr66 lr67 VSSA rppd w=2u l=8.5u b=0
xlr_067 lr67 lr68 VSSA rppd w=2u l=8.5u b=0
xlr_068 lr68 lr69 VSSA rppd w=2u l=8.5u b=0
xlr_069 lr69 lr70 VSSA rppd w=2u l=8.5u b=0
xlr_070 lr70 lr71 VSSA rppd w=2u l=8.5u b=0
xlr_071 lr71 lr72 VSSA rppd w=2u l=8.5u b=0
xlr_072 lr72 lr73 VSSA rppd w=2u l=8.5u b=0
xlr_073 lr73 lr74 VSSA rppd w=2u l=8.5u b=0
xlr_074 lr74 lr75 VSSA rppd w=2u l=8.5u b=0
xlr_075 lr75 lr76 VSSA rppd w=2u l=8.5u b=0
xlr_076 lr76 lr77 VSSA rppd w=2u l=8.5u b=0
xlr_077 lr77 lr78 VSSA rppd w=2u l=8.5u b=0
xlr_078 lr78 lr79 VSSA rppd w=2u l=8.5u b=0
xlr_079 lr79 lr80 VSSA rppd w=2u l=8.5u b=0
xlr_080 lr80 lr81 VSSA rppd w=2u l=8.5u b=0
xlr_081 lr81 lr82 VSSA rppd w=2u l=8.5u b=0
xlr_082 lr82 lr83 VSSA rppd w=2u l=8.5u b=0
xlr_083 lr83 lr84 VSSA rppd w=2u l=8.5u b=0
xlr_084 lr84 lr85 VSSA rppd w=2u l=8.5u b=0
xlr_085 lr85 lr86 VSSA rppd w=2u l=8.5u b=0
xlr_086 lr86 lr87 VSSA rppd w=2u l=8.5u b=0
xlr_087 lr87 lr88 VSSA rppd w=2u l=8.5u b=0
xlr_088 lr88 lr89 VSSA rppd w=2u l=8.5u b=0
xlr_089 lr89 lr90 VSSA rppd w=2u l=8.5u b=0
xlr_090 lr90 lr91 VSSA rppd w=2u l=8.5u b=0
xlr_091 lr91 lr92 VSSA rppd w=2u l=8.5u b=0
xlr_092 lr92 lr93 VSSA rppd w=2u l=8.5u b=0
xlr_093 lr93 lr94 VSSA rppd w=2u l=8.5u b=0
xlr_094 lr94 lr95 VSSA rppd w=2u l=8.5u b=0
xlr_095 lr95 lr96 VSSA rppd w=2u l=8.5u b=0
xlr_096 lr96 lr97 VSSA rppd w=2u l=8.5u b=0
xlr_097 lr97 lr98 VSSA rppd w=2u l=8.5u b=0
xlr_098 lr98 lr99 VSSA rppd w=2u l=8.5u b=0
xlr_099 lr99 lr100 VSSA rppd w=2u l=8.5u b=0
xlr_100 lr100 lr101 VSSA rppd w=2u l=8.5u b=0
xlr_101 lr101 lr102 VSSA rppd w=2u l=8.5u b=0
xlr_102 lr102 lr103 VSSA rppd w=2u l=8.5u b=0
xlr_103 lr103 lr104 VSSA rppd w=2u l=8.5u b=0
xlr_104 lr104 lr105 VSSA rppd w=2u l=8.5u b=0
xlr_105 lr105 lr106 VSSA rppd w=2u l=8.5u b=0
xlr_106 lr106 lr107 VSSA rppd w=2u l=8.5u b=0
xlr_107 lr107 lr108 VSSA rppd w=2u l=8.5u b=0
xlr_108 lr108 lr109 VSSA rppd w=2u l=8.5u b=0
xlr_109 lr109 lr110 VSSA rppd w=2u l=8.5u b=0
xlr_110 lr110 lr111 VSSA rppd w=2u l=8.5u b=0
xlr_111 lr111 lr112 VSSA rppd w=2u l=8.5u b=0
xlr_112 lr112 lr113 VSSA rppd w=2u l=8.5u b=0
xlr_113 lr113 lr114 VSSA rppd w=2u l=8.5u b=0
xlr_114 lr114 lr115 VSSA rppd w=2u l=8.5u b=0
xlr_115 lr115 lr116 VSSA rppd w=2u l=8.5u b=0
xlr_116 lr116 lr117 VSSA rppd w=2u l=8.5u b=0
xlr_117 lr117 lr118 VSSA rppd w=2u l=8.5u b=0
xlr_118 lr118 lr119 VSSA rppd w=2u l=8.5u b=0
xlr_119 lr119 lr120 VSSA rppd w=2u l=8.5u b=0
xlr_120 lr120 lr121 VSSA rppd w=2u l=8.5u b=0
xlr_121 lr121 lr122 VSSA rppd w=2u l=8.5u b=0
xlr_122 lr122 lr123 VSSA rppd w=2u l=8.5u b=0
xlr_123 lr123 lr124 VSSA rppd w=2u l=8.5u b=0
xlr_124 lr124 lr125 VSSA rppd w=2u l=8.5u b=0
xlr_125 lr125 lr126 VSSA rppd w=2u l=8.5u b=0
xlr_126 lr126 D VSSA rppd w=2u l=8.5u b=0
.ends nr_rarray
