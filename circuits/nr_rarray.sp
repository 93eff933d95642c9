* nr_rarray: rppd strings of nr_core and the trim's tap tree (written by scripts/gen_arrays.py,
* do not edit)
* R is 16 units from B to C; L R is 120 units from D to tap0 and 63 segments of
* about 7/32 of a unit from tap0 up to tap63, which is VBG, on leg 3's cascode; tap32
* lies about 127 units above D
* the tree's switches join tap k to INP when T5..T0 spell k (TBn is Tn's complement)
.subckt nr_rarray B C VBG D VSSA INP T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5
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
xlr_000 tap0 lr1 VSSA rppd w=2u l=8.5u b=0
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
xlr_119 lr119 D VSSA rppd w=2u l=8.5u b=0
xseg_000 VBG tap62 VSSA rppd w=2u l=1.57u b=0
xseg_001 tap62 tap61 VSSA rppd w=2u l=1.57u b=0
xseg_002 tap61 tap60 VSSA rppd w=2u l=1.57u b=0
xseg_003 tap60 tap59 VSSA rppd w=2u l=1.57u b=0
xseg_004 tap59 tap58 VSSA rppd w=2u l=1.57u b=0
xseg_005 tap58 tap57 VSSA rppd w=2u l=1.57u b=0
xseg_006 tap57 tap56 VSSA rppd w=2u l=1.57u b=0
xseg_007 tap56 tap55 VSSA rppd w=2u l=1.57u b=0
xseg_008 tap55 tap54 VSSA rppd w=2u l=1.57u b=0
xseg_009 tap54 tap53 VSSA rppd w=2u l=1.57u b=0
xseg_010 tap53 tap52 VSSA rppd w=2u l=1.57u b=0
xseg_011 tap52 tap51 VSSA rppd w=2u l=1.57u b=0
xseg_012 tap51 tap50 VSSA rppd w=2u l=1.57u b=0
xseg_013 tap50 tap49 VSSA rppd w=2u l=1.57u b=0
xseg_014 tap49 tap48 VSSA rppd w=2u l=1.57u b=0
xseg_015 tap48 tap47 VSSA rppd w=2u l=1.57u b=0
xseg_016 tap47 tap46 VSSA rppd w=2u l=1.57u b=0
xseg_017 tap46 tap45 VSSA rppd w=2u l=1.57u b=0
xseg_018 tap45 tap44 VSSA rppd w=2u l=1.57u b=0
xseg_019 tap44 tap43 VSSA rppd w=2u l=1.57u b=0
xseg_020 tap43 tap42 VSSA rppd w=2u l=1.57u b=0
xseg_021 tap42 tap41 VSSA rppd w=2u l=1.57u b=0
xseg_022 tap41 tap40 VSSA rppd w=2u l=1.57u b=0
xseg_023 tap40 tap39 VSSA rppd w=2u l=1.57u b=0
xseg_024 tap39 tap38 VSSA rppd w=2u l=1.57u b=0
xseg_025 tap38 tap37 VSSA rppd w=2u l=1.57u b=0
xseg_026 tap37 tap36 VSSA rppd w=2u l=1.57u b=0
xseg_027 tap36 tap35 VSSA rppd w=2u l=1.57u b=0
xseg_028 tap35 tap34 VSSA rppd w=2u l=1.57u b=0
xseg_029 tap34 tap33 VSSA rppd w=2u l=1.57u b=0
xseg_030 tap33 tap32 VSSA rppd w=2u l=1.57u b=0
xseg_031 tap32 tap31 VSSA rppd w=2u l=1.57u b=0
xseg_032 tap31 tap30 VSSA rppd w=2u l=1.57u b=0
xseg_033 tap30 tap29 VSSA rppd w=2u l=1.57u b=0
xseg_034 tap29 tap28 VSSA rppd w=2u l=1.57u b=0
xseg_035 tap28 tap27 VSSA rppd w=2u l=1.57u b=0
xseg_036 tap27 tap26 VSSA rppd w=2u l=1.57u b=0
xseg_037 tap26 tap25 VSSA rppd w=2u l=1.57u b=0
xseg_038 tap25 tap24 VSSA rppd w=2u l=1.57u b=0
xseg_039 tap24 tap23 VSSA rppd w=2u l=1.57u b=0
xseg_040 tap23 tap22 VSSA rppd w=2u l=1.57u b=0
xseg_041 tap22 tap21 VSSA rppd w=2u l=1.57u b=0
xseg_042 tap21 tap20 VSSA rppd w=2u l=1.57u b=0
xseg_043 tap20 tap19 VSSA rppd w=2u l=1.57u b=0
xseg_044 tap19 tap18 VSSA rppd w=2u l=1.57u b=0
xseg_045 tap18 tap17 VSSA rppd w=2u l=1.57u b=0
xseg_046 tap17 tap16 VSSA rppd w=2u l=1.57u b=0
xseg_047 tap16 tap15 VSSA rppd w=2u l=1.57u b=0
xseg_048 tap15 tap14 VSSA rppd w=2u l=1.57u b=0
xseg_049 tap14 tap13 VSSA rppd w=2u l=1.57u b=0
xseg_050 tap13 tap12 VSSA rppd w=2u l=1.57u b=0
xseg_051 tap12 tap11 VSSA rppd w=2u l=1.57u b=0
xseg_052 tap11 tap10 VSSA rppd w=2u l=1.57u b=0
xseg_053 tap10 tap9 VSSA rppd w=2u l=1.57u b=0
xseg_054 tap9 tap8 VSSA rppd w=2u l=1.57u b=0
xseg_055 tap8 tap7 VSSA rppd w=2u l=1.57u b=0
xseg_056 tap7 tap6 VSSA rppd w=2u l=1.57u b=0
xseg_057 tap6 tap5 VSSA rppd w=2u l=1.57u b=0
xseg_058 tap5 tap4 VSSA rppd w=2u l=1.57u b=0
xseg_059 tap4 tap3 VSSA rppd w=2u l=1.57u b=0
xseg_060 tap3 tap2 VSSA rppd w=2u l=1.57u b=0
xseg_061 tap2 tap1 VSSA rppd w=2u l=1.57u b=0
xseg_062 tap1 tap0 VSSA rppd w=2u l=1.57u b=0
* tap tree, sg13_hv nMOS; their gates swing to VQ, the level shifters' supply
xms0_00 t1_0 TB0 tap0 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_01 t1_0 T0 tap1 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_02 t1_1 TB0 tap2 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_03 t1_1 T0 tap3 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_04 t1_2 TB0 tap4 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_05 t1_2 T0 tap5 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_06 t1_3 TB0 tap6 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_07 t1_3 T0 tap7 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_08 t1_4 TB0 tap8 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_09 t1_4 T0 tap9 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_10 t1_5 TB0 tap10 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_11 t1_5 T0 tap11 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_12 t1_6 TB0 tap12 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_13 t1_6 T0 tap13 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_14 t1_7 TB0 tap14 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_15 t1_7 T0 tap15 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_16 t1_8 TB0 tap16 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_17 t1_8 T0 tap17 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_18 t1_9 TB0 tap18 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_19 t1_9 T0 tap19 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_20 t1_10 TB0 tap20 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_21 t1_10 T0 tap21 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_22 t1_11 TB0 tap22 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_23 t1_11 T0 tap23 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_24 t1_12 TB0 tap24 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_25 t1_12 T0 tap25 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_26 t1_13 TB0 tap26 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_27 t1_13 T0 tap27 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_28 t1_14 TB0 tap28 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_29 t1_14 T0 tap29 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_30 t1_15 TB0 tap30 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_31 t1_15 T0 tap31 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_32 t1_16 TB0 tap32 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_33 t1_16 T0 tap33 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_34 t1_17 TB0 tap34 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_35 t1_17 T0 tap35 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_36 t1_18 TB0 tap36 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_37 t1_18 T0 tap37 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_38 t1_19 TB0 tap38 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_39 t1_19 T0 tap39 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_40 t1_20 TB0 tap40 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_41 t1_20 T0 tap41 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_42 t1_21 TB0 tap42 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_43 t1_21 T0 tap43 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_44 t1_22 TB0 tap44 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_45 t1_22 T0 tap45 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_46 t1_23 TB0 tap46 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_47 t1_23 T0 tap47 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_48 t1_24 TB0 tap48 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_49 t1_24 T0 tap49 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_50 t1_25 TB0 tap50 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_51 t1_25 T0 tap51 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_52 t1_26 TB0 tap52 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_53 t1_26 T0 tap53 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_54 t1_27 TB0 tap54 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_55 t1_27 T0 tap55 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_56 t1_28 TB0 tap56 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_57 t1_28 T0 tap57 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_58 t1_29 TB0 tap58 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_59 t1_29 T0 tap59 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_60 t1_30 TB0 tap60 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_61 t1_30 T0 tap61 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_62 t1_31 TB0 tap62 VSSA sg13_hv_nmos w=1u l=0.5u
xms0_63 t1_31 T0 VBG VSSA sg13_hv_nmos w=1u l=0.5u
xms1_00 t2_0 TB1 t1_0 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_01 t2_0 T1 t1_1 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_02 t2_1 TB1 t1_2 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_03 t2_1 T1 t1_3 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_04 t2_2 TB1 t1_4 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_05 t2_2 T1 t1_5 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_06 t2_3 TB1 t1_6 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_07 t2_3 T1 t1_7 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_08 t2_4 TB1 t1_8 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_09 t2_4 T1 t1_9 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_10 t2_5 TB1 t1_10 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_11 t2_5 T1 t1_11 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_12 t2_6 TB1 t1_12 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_13 t2_6 T1 t1_13 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_14 t2_7 TB1 t1_14 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_15 t2_7 T1 t1_15 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_16 t2_8 TB1 t1_16 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_17 t2_8 T1 t1_17 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_18 t2_9 TB1 t1_18 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_19 t2_9 T1 t1_19 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_20 t2_10 TB1 t1_20 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_21 t2_10 T1 t1_21 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_22 t2_11 TB1 t1_22 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_23 t2_11 T1 t1_23 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_24 t2_12 TB1 t1_24 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_25 t2_12 T1 t1_25 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_26 t2_13 TB1 t1_26 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_27 t2_13 T1 t1_27 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_28 t2_14 TB1 t1_28 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_29 t2_14 T1 t1_29 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_30 t2_15 TB1 t1_30 VSSA sg13_hv_nmos w=1u l=0.5u
xms1_31 t2_15 T1 t1_31 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_00 t3_0 TB2 t2_0 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_01 t3_0 T2 t2_1 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_02 t3_1 TB2 t2_2 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_03 t3_1 T2 t2_3 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_04 t3_2 TB2 t2_4 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_05 t3_2 T2 t2_5 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_06 t3_3 TB2 t2_6 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_07 t3_3 T2 t2_7 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_08 t3_4 TB2 t2_8 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_09 t3_4 T2 t2_9 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_10 t3_5 TB2 t2_10 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_11 t3_5 T2 t2_11 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_12 t3_6 TB2 t2_12 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_13 t3_6 T2 t2_13 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_14 t3_7 TB2 t2_14 VSSA sg13_hv_nmos w=1u l=0.5u
xms2_15 t3_7 T2 t2_15 VSSA sg13_hv_nmos w=1u l=0.5u
xms3_00 t4_0 TB3 t3_0 VSSA sg13_hv_nmos w=1u l=0.5u
xms3_01 t4_0 T3 t3_1 VSSA sg13_hv_nmos w=1u l=0.5u
xms3_02 t4_1 TB3 t3_2 VSSA sg13_hv_nmos w=1u l=0.5u
xms3_03 t4_1 T3 t3_3 VSSA sg13_hv_nmos w=1u l=0.5u
xms3_04 t4_2 TB3 t3_4 VSSA sg13_hv_nmos w=1u l=0.5u
xms3_05 t4_2 T3 t3_5 VSSA sg13_hv_nmos w=1u l=0.5u
xms3_06 t4_3 TB3 t3_6 VSSA sg13_hv_nmos w=1u l=0.5u
xms3_07 t4_3 T3 t3_7 VSSA sg13_hv_nmos w=1u l=0.5u
xms4_00 t5_0 TB4 t4_0 VSSA sg13_hv_nmos w=1u l=0.5u
xms4_01 t5_0 T4 t4_1 VSSA sg13_hv_nmos w=1u l=0.5u
xms4_02 t5_1 TB4 t4_2 VSSA sg13_hv_nmos w=1u l=0.5u
xms4_03 t5_1 T4 t4_3 VSSA sg13_hv_nmos w=1u l=0.5u
xms5_00 INP TB5 t5_0 VSSA sg13_hv_nmos w=1u l=0.5u
xms5_01 INP T5 t5_1 VSSA sg13_hv_nmos w=1u l=0.5u
.ends nr_rarray
