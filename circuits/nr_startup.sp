* nr_startup: injects into NG until a cascoded bipolar sense leg conducts
.subckt nr_startup VDDA VSSA ENB_HV KICK_HV NG PG PC

* weak pull-up on X, off in power-down
* long channel: about 0.2 uA, the block's only standing current besides the sense
xmw X ENB_HV VDDA VDDA sg13_hv_pmos w=0.5u l=60u

* always-on injector: follower into NG, off once X falls below NG plus vth
xminj VDDA X NG VSSA sg13_hv_nmos w=1u l=4u

* kick path: a second follower that the same X cuts off
xmk1 K KICK_HV VDDA VSSA sg13_hv_nmos w=4u l=0.5u
xmk2 K X NG VSSA sg13_hv_nmos w=4u l=1u

* sense: 1/10 of a leg through a cascode and a bipolar unit
xmsp S1 PG VDDA VDDA sg13_hv_pmos w=2u l=12.5u
xmsc S2 PC S1 VDDA sg13_hv_pmos w=2u l=2u
xqs S2 S2 VSSA VSSA npn13G2 Nx=1 selft=0

* kill: four units copy the sense current and pull X low
xqk1 X S2 VSSA VSSA npn13G2 Nx=1 selft=0
xqk2 X S2 VSSA VSSA npn13G2 Nx=1 selft=0
xqk3 X S2 VSSA VSSA npn13G2 Nx=1 selft=0
xqk4 X S2 VSSA VSSA npn13G2 Nx=1 selft=0

* power-down clamp on X
xmdx X ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u

* wire loads, about 10 fF each
xcwx X VSSA cap_cmim w=2.6u l=2.6u
xcws S2 VSSA cap_cmim w=2.6u l=2.6u
.ends nr_startup
