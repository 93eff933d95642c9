* nr_startup: injects into NG until a cascoded bipolar sense leg conducts
.subckt nr_startup VDDA VSSA ENB_HV KICK_HV KICKB_HV NG PG PC

* weak pull-up on X, always on, switched at the X end by a small device
* a long pull-up gated by ENB_HV took its channel charge from X and kicked X to -0.5 V
* 12 to 20 nA from VQ at ss_cold and ff_hot (wake runs), against 1.8 to 3.3 uA that the kill can sink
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
* its own supply, so KICK doubles the injection
xmlk DK VSSA VDDA VDDA sg13_hv_pmos w=1u l=30u

* sense: 1/10 of a leg through a cascode, an nmos diode and a bipolar unit
xmsp S1 PG VDDA VDDA sg13_hv_pmos w=2u l=12.5u
xmsc S2 PC S1 VDDA sg13_hv_pmos w=2u l=2u
xmsn S2 S2 S3 VSSA sg13_hv_nmos w=2u l=2u
xqs S3 S3 VSSA VSSA npn13G2 Nx=1 selft=0

* kill: eight times the sense leg, pulls X down to about one vbe
* its nmos goes linear there, so X rests near 0.7 V with no device saturated
xmkl X S2 S4 VSSA sg13_hv_nmos w=16u l=2u ng=8
xqk S4 S4 VSSA VSSA npn13G2 Nx=8 selft=0

* power-down clamp on X, small so ENB_HV's edge barely couples in
xmdx X ENB_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u

* wire loads, about 10 fF each
xcwx X VSSA cap_cmim w=2.6u l=2.6u
xcws S2 VSSA cap_cmim w=2.6u l=2.6u
.ends nr_startup
