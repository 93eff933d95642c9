* nr_ptat: the core's leg current, VT ln 8 / R, sunk from pin IPTAT
* EN low: the core's own clamps hold PG and PC (xmdpg and xmdpc to VQ, then xmdpgn and xmdpcn to
* VSSA once VQ has fallen), which turns the copy off; this block clamps only its nmos gates, so
* EN_HV drives nothing here
.subckt nr_ptat VQ VSSA PG PC EN_HV ENB_HV IPTAT

* copy of one core leg, the same sizes as xmp and xmc, so it matches them
xmp P PG VQ VQ sg13_hv_pmos w=20u l=12.5u ng=2
xmc ND PC P VQ sg13_hv_pmos w=20u l=2u ng=2

* wide-swing cascoded nmos mirror, 1 to 1
* w/l 2 at 3 uA: vdsat 0.17 to 0.21 V, 200 um2 each for matching
* the diode's gate is taken above its cascode, so both bottom devices sit at the same vds
xmn1 S1 ND VSSA VSSA sg13_hv_nmos w=20u l=10u ng=2
xmn2 S2 ND VSSA VSSA sg13_hv_nmos w=20u l=10u ng=2
* cascodes wide and short: only their vgs and vdsat matter
xmnc1 ND NC S1 VSSA sg13_hv_nmos w=20u l=2u ng=2
xmnc2 D2 NC S2 VSSA sg13_hv_nmos w=20u l=2u ng=2
* second cascode on VQ shares the pin's voltage with xmnc2: with one cascode, impact ionization
* above about 2.3 V across it raised IPTAT by 1.6 % at 3.5 V (ff, 85 C); at a low pin it runs in
* triode with 1.8 to 2.2 V of vgs and drops 1 to 2 mV
xmnt IPTAT VQ D2 VSSA sg13_hv_nmos w=20u l=2u ng=2

* cascode bias: an eighth of a leg into a long diode
* NC puts xmn1 and xmn2 at 0.24 to 0.27 V, 60 to 75 mV above their vdsat; at 12 um long, 20 to 30 mV
* the pin's current moved twice as much from 0.5 V to VDDA (mirror alone, 0.07 against 0.03 %)
xmpb NC PG VQ VQ sg13_hv_pmos w=2.5u l=12.5u ng=1
xmnb NC NC VSSA VSSA sg13_hv_nmos w=1u l=16u ng=1

* power-down clamps: the mirror's gates to VSSA, so the output stops
xmdnd ND ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
xmdnc NC ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
.ends nr_ptat
