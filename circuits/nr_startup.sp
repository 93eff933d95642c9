* nr_startup: injects into NG until a cascoded bipolar sense leg conducts
.subckt nr_startup VDDA VSSA ENB_HV KICK_HV KICKB_HV NG PG PC

* weak pull-up on X, always on, switched at the X end by a small device
* a long pull-up gated by ENB_HV took its channel charge from X and kicked X to -0.5 V
* 12 to 20 nA from VQ at ss_cold and ff_hot, against 0.45 to 0.82 uA that the kill can sink (dip runs)
xmw W1 NG VDDA VDDA sg13_hv_pmos w=0.5u l=60u
xmwen X ENB_HV W1 VDDA sg13_hv_pmos w=0.5u l=0.5u

* always-on injector: follower into NG, off once X falls below NG plus vth
* a few uA into NG at ss cold while X is up, enough to start from a ramp
xminj DI X NG VSSA sg13_hv_nmos w=1u l=4u
* injector supply: long pmos fully on, a few uA (2.5 to 3.2 uA when it ran from VDDA)
* unlimited, the injectors put 70 uA into NG at ff_hot with the supply up,
* and the core's current overshot threefold
xmli DI VSSA VDDA VDDA sg13_hv_pmos w=1u l=30u

* kick injector: its gate follows X while KICK is high and is held low otherwise
* cut by the same X
xmkp X KICK_HV KX VSSA sg13_hv_nmos w=0.5u l=0.5u
xmkd KX KICKB_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
xmk DK KX NG VSSA sg13_hv_nmos w=4u l=1u
* its own supply, twice the always-on one, so KICK triples the injection: the injectors charge
* NG's 6 pF or so to a VBE and a threshold, and at 1u/30u that took 3 us of the wake at ss, 3.0 v,
* 85 c (9.54 against 11.01 us to vref within 0.5 %, READY 2.81 against 1.34 us after); at ff,
* 3.6 v, -40 c VREF then peaks at 1.242 v against 1.226 v
xmlk DK VSSA VDDA VDDA sg13_hv_pmos w=2u l=30u

* sense: 1/10 of a leg through a cascode, an nmos diode and a bipolar unit
xmsp S1 PG VDDA VDDA sg13_hv_pmos w=2u l=12.5u
xmsc S2 PC S1 VDDA sg13_hv_pmos w=2u l=2u
xmsn S2 S2 S3 VSSA sg13_hv_nmos w=2u l=2u
xqs S3 S3 VSSA VSSA npn13G2 Nx=1 selft=0

* kill: twice the sense leg, pulls X down once it outruns the pull-up
* eight times the sense let go of the injectors at 10 % of the leg current, and after a supply
* dip the core crawled back from there; twice lets go at 15 to 32 %, and one copy (20 to 51 %)
* left a kill margin of only 3.2 at ff, 3.6 V, -40 C
* X then rests at 0.43 to 0.66 V, about 0.9 V below NG, with the kill's nmos linear
xmkl X S2 S4 VSSA sg13_hv_nmos w=4u l=2u ng=2
xqk S4 S4 VSSA VSSA npn13G2 Nx=2 selft=0

* power-down clamp on X, small so ENB_HV's edge barely couples in
xmdx X ENB_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
* the inner nodes lose their drive with VQ at 0 V; W1 was pulled to -1.5 V through xmw's well
xmdw1 W1 ENB_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
xmds1 S1 ENB_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
xmds2 S2 ENB_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
xmds3 S3 ENB_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
xmds4 S4 ENB_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
xmddi DI ENB_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
xmddk DK ENB_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u

* wire loads, about 10 fF each
xcwx X VSSA cap_cmim w=2.6u l=2.6u
xcws S2 VSSA cap_cmim w=2.6u l=2.6u
* and about 3 fF on each inner node of the injectors, a short wire's worth: with junction charge
* alone on them, 15 of 24 start-ups from zero at -40 C (tt, 8 extractions of the core, 3 time
* steps) stopped with 'timestep too small' as X fell; with these loads none did
xcww1 W1 VSSA cap_cmim w=1.4u l=1.4u
xcwdi DI VSSA cap_cmim w=1.4u l=1.4u
xcwkx KX VSSA cap_cmim w=1.4u l=1.4u
xcwdk DK VSSA cap_cmim w=1.4u l=1.4u
* the sense's S1, S3 and S4 carry none: 3 fF on each slowed the kill and raised VREF's overshoot
* in a cold wake at ss, 3.6 V, -40 C from 0.48 to 0.65 %, past the 0.5 % band (scratch runs)
.ends nr_startup
