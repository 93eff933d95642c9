* nr_divider: feedback divider of nr_buffer (written by scripts/gen_arrays.py, do not edit)
* gain 1 + 7/40 = 1.1750, about 13 kOhm a unit
.subckt nr_divider OUT FB VSSA
xrf_000 OUT rf1 VSSA rppd w=1u l=50u b=0
xrf_001 rf1 rf2 VSSA rppd w=1u l=50u b=0
xrf_002 rf2 rf3 VSSA rppd w=1u l=50u b=0
xrf_003 rf3 rf4 VSSA rppd w=1u l=50u b=0
xrf_004 rf4 rf5 VSSA rppd w=1u l=50u b=0
xrf_005 rf5 rf6 VSSA rppd w=1u l=50u b=0
xrf_006 rf6 FB VSSA rppd w=1u l=50u b=0
xrg_000 FB rg1 VSSA rppd w=1u l=50u b=0
xrg_001 rg1 rg2 VSSA rppd w=1u l=50u b=0
xrg_002 rg2 rg3 VSSA rppd w=1u l=50u b=0
xrg_003 rg3 rg4 VSSA rppd w=1u l=50u b=0
xrg_004 rg4 rg5 VSSA rppd w=1u l=50u b=0
xrg_005 rg5 rg6 VSSA rppd w=1u l=50u b=0
xrg_006 rg6 rg7 VSSA rppd w=1u l=50u b=0
xrg_007 rg7 rg8 VSSA rppd w=1u l=50u b=0
xrg_008 rg8 rg9 VSSA rppd w=1u l=50u b=0
xrg_009 rg9 rg10 VSSA rppd w=1u l=50u b=0
xrg_010 rg10 rg11 VSSA rppd w=1u l=50u b=0
xrg_011 rg11 rg12 VSSA rppd w=1u l=50u b=0
xrg_012 rg12 rg13 VSSA rppd w=1u l=50u b=0
xrg_013 rg13 rg14 VSSA rppd w=1u l=50u b=0
xrg_014 rg14 rg15 VSSA rppd w=1u l=50u b=0
xrg_015 rg15 rg16 VSSA rppd w=1u l=50u b=0
xrg_016 rg16 rg17 VSSA rppd w=1u l=50u b=0
xrg_017 rg17 rg18 VSSA rppd w=1u l=50u b=0
xrg_018 rg18 rg19 VSSA rppd w=1u l=50u b=0
xrg_019 rg19 rg20 VSSA rppd w=1u l=50u b=0
xrg_020 rg20 rg21 VSSA rppd w=1u l=50u b=0
xrg_021 rg21 rg22 VSSA rppd w=1u l=50u b=0
xrg_022 rg22 rg23 VSSA rppd w=1u l=50u b=0
xrg_023 rg23 rg24 VSSA rppd w=1u l=50u b=0
xrg_024 rg24 rg25 VSSA rppd w=1u l=50u b=0
xrg_025 rg25 rg26 VSSA rppd w=1u l=50u b=0
xrg_026 rg26 rg27 VSSA rppd w=1u l=50u b=0
xrg_027 rg27 rg28 VSSA rppd w=1u l=50u b=0
xrg_028 rg28 rg29 VSSA rppd w=1u l=50u b=0
xrg_029 rg29 rg30 VSSA rppd w=1u l=50u b=0
xrg_030 rg30 rg31 VSSA rppd w=1u l=50u b=0
xrg_031 rg31 rg32 VSSA rppd w=1u l=50u b=0
xrg_032 rg32 rg33 VSSA rppd w=1u l=50u b=0
xrg_033 rg33 rg34 VSSA rppd w=1u l=50u b=0
xrg_034 rg34 rg35 VSSA rppd w=1u l=50u b=0
xrg_035 rg35 rg36 VSSA rppd w=1u l=50u b=0
xrg_036 rg36 rg37 VSSA rppd w=1u l=50u b=0
xrg_037 rg37 rg38 VSSA rppd w=1u l=50u b=0
xrg_038 rg38 rg39 VSSA rppd w=1u l=50u b=0
xrg_039 rg39 VSSA VSSA rppd w=1u l=50u b=0
.ends nr_divider
