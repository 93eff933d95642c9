* nr_prereg: quiet supply VQ for the core and the start-up
.subckt nr_prereg VDDA VSSA VQ NG PG PC EN_HV ENB_HV

* bias: half of leg 1 at the same nmos and npn density, so it follows the core's current
xmb PB NG EB VSSA sg13_hv_nmos w=30u l=20u ng=2
xqb EB EB VSSA VSSA npn13G2 Nx=16 selft=0

* source: 1 to 14.4 off the bias, 7.2 leg currents against the core's 4.4 and nr_ptat's 1.125
* (its copy of a leg and its cascode bias), so the clamp keeps its 1.6 to 1.8 leg currents
* w/l 58, so 0.29 V across it keeps it saturated at 3.0 V, ss, -40 C
* 2.5 um long: at twice the size its drain and overlap capacitance let 1.7 dB more of VDDA into VQ
* near 200 kHz (least PSRR of the psrr runs)
xmpd PB PB VDDA VDDA sg13_hv_pmos w=10u l=2.5u ng=1
xmps VQ PB VDDA VDDA sg13_hv_pmos w=144u l=2.5u ng=8
* holds vsg through supply edges
xcpb PB VDDA cap_cmim w=20u l=20u

* clamp takes the surplus, about 1.6 leg currents
* pmos, nmos and npn diodes put VQ near NG plus the mirror's vsg, where the pair's drains
* sit at equal voltage: 2.48 V at tt, 2.71 V at ss -40 C, 2.27 V at ff 85 C
xmcp M1 M1 VQ VQ sg13_hv_pmos w=32u l=5u ng=2
xmcn M1 M1 M2 VSSA sg13_hv_nmos w=15u l=5u ng=1
xqc M2 M2 VSSA VSSA npn13G2 Nx=8 selft=0
* no figure measured here needs this capacitor: left out, the least PSRR rose by 0.03 to 0.12 dB,
* the 100 mV step moved VREF 0.186 against 0.185 mV and the dip at tt took 8.72 against 8.74 us
* (scratch runs)
xcq VQ VSSA cap_cmim w=26u l=26u

* start: a strong charge into VQ until the bias runs
* a weak always-on charge left VQ on the clamp at 1 uA, 2.0 V at tt, below what the
* start-up's injector needs, and the core stayed off
xmst VQ G VDDA VDDA sg13_hv_pmos w=1u l=2u
* copy of the bias at four times its current lifts G against the pull-down once the source carries
* 21 to 34 % of its final current. at twice (42 to 68 %, less sag of VQ after a supply dip) the
* pull-down won at ff and fs, 3.6 V, -40 c: xmst stayed on with 14 uA, VQ at 2.95 V and VREF
* 1.6 mV high (tempco run at ff_hot, -40 c point)
xmr G PB VDDA VDDA sg13_hv_pmos w=40u l=2.5u ng=1
* the long pull-down stays on and a short switch enables it: switched off at G, its channel charge
* took G to -0.22 V when EN fell at ff_hot, and switched off below a short switch, GL to -0.83 V
xmpls G EN_HV GL VSSA sg13_hv_nmos w=0.5u l=0.5u
* 100 um of channel as five 20 um devices in series (20 um, as long as the core's pair): as one
* 100 um device its model put GL at 6.8 V with VDDA at 0.65 V on a 5 us supply ramp (ff_hot process,
* -26.6 C, scratch run), and the run stopped there ('timestep too small')
xmpl1 GL VDDA GL1 VSSA sg13_hv_nmos w=0.5u l=20u
xmpl2 GL1 VDDA GL2 VSSA sg13_hv_nmos w=0.5u l=20u
xmpl3 GL2 VDDA GL3 VSSA sg13_hv_nmos w=0.5u l=20u
xmpl4 GL3 VDDA GL4 VSSA sg13_hv_nmos w=0.5u l=20u
xmpl5 GL4 VDDA VSSA VSSA sg13_hv_nmos w=0.5u l=20u

* power-down clamps: VQ to ground, so every enable starts from zero
xmdpb PB EN_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xmdg G EN_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u
* VQ drains through the core's clamps on PG and PC and through M1's, so the nodes that hang on VQ
* by pmos gates follow it down and a restart at any time finds the mirror off. clamped to ground
* apart from VQ, PG is dragged below ground through the mirror's gate capacitance as VQ falls, and
* after a short EN low pulse VQ comes back with the gates 1 V below it, so the sense trips the kill
* before the core runs
xmdqg VQ ENB_HV PG VSSA sg13_hv_nmos w=2u l=0.5u
xmdqc VQ ENB_HV PC VSSA sg13_hv_nmos w=2u l=0.5u
xmdqm VQ ENB_HV M1 VSSA sg13_hv_nmos w=2u l=0.5u
* the clamp's and the bias's inner nodes lose their drive with VQ and NG at 0 V
xmdm1 M1 ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=5u
xmdm2 M2 ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
xmdeb EB ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.5u
.ends nr_prereg
