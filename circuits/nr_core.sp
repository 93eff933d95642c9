* nr_core: self-biased bandgap core
* legs 1 and 2 hold I = VT ln 8 / R, leg 3 makes VBE3 + k I R on the taps of its string
* INP is the tap that T5..T0 (at VQ's level, TBn their complements) pick; code 32 is L = 127/16
.subckt nr_core VDDA VSSA EN_HV ENB_HV NG PG PC VBG IBUF INP T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5

* pmos mirror, 3 uA a leg
* w/l 1.6 keeps vsd sat near 0.4 V for 3.0 V at ss cold, 250 um2 for matching
xmp1 p1 PG VDDA VDDA sg13_hv_pmos w=20u l=12.5u ng=2
xmp2 p2 PG VDDA VDDA sg13_hv_pmos w=20u l=12.5u ng=2
xmp3 p3 PG VDDA VDDA sg13_hv_pmos w=20u l=12.5u ng=2
xmp4 p4 PG VDDA VDDA sg13_hv_pmos w=20u l=12.5u ng=2

* cascodes, short: only their vsd sat matters
xmc1 NG PC p1 VDDA sg13_hv_pmos w=20u l=2u ng=2
xmc2 PG PC p2 VDDA sg13_hv_pmos w=20u l=2u ng=2
xmc3 VBG PC p3 VDDA sg13_hv_pmos w=20u l=2u ng=2
xmc4 IBUF PC p4 VDDA sg13_hv_pmos w=20u l=2u ng=2

* nmos pair equalizes A and B, 1200 um2 each for offset
* moderate inversion at 3 uA
xmn1 NG NG A VSSA sg13_hv_nmos w=60u l=20u ng=4
xmn2 PG NG B VSSA sg13_hv_nmos w=60u l=20u ng=4

* bipolar legs and resistors
xq A C D VSSA nr_qarray
xr B C VBG D VSSA INP T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5 nr_rarray

* cascode bias: a quarter of leg 1 through its own eight units
* the long diode sets PC about 0.4 V below PG's drain need
xmncb PC NG E5 VSSA sg13_hv_nmos w=15u l=20u ng=1
xqcb E5 E5 VSSA VSSA npn13G2 Nx=8 selft=0
xmpcb PC PC VDDA VDDA sg13_hv_pmos w=2u l=20u ng=1

* decoupling: mirror gates to VDDA for supply steps, VBG filter
xcpg PG VDDA cap_cmim w=20u l=20u
xcpc PC VDDA cap_cmim w=10u l=10u
xcvbg VBG VSSA cap_cmim w=30u l=30u

* power-down clamps
* the pmos clamps hold the mirror off while VQ falls; VQ then reaches 0 V and leaves
* them without drive, so nmos clamps hold the gates and the bipolar nodes at VSSA
xmdpg PG EN_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xmdpc PC EN_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xmdpgn PG ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
xmdpcn PC ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
xmdng NG ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
xmdvbg VBG ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
* both sides of the pair alike, so their leakage and load match
xmda A ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
xmdb B ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
xmde5 E5 ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
.ends nr_core
