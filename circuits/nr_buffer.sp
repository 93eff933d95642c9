* nr_buffer: two-stage miller amplifier, vref = (1 + rf/rg) vbg
.subckt nr_buffer VDDA VSSA INP INN FB OUT IBIAS EN_HV ENB_HV BOOST_HV

* bias: 3 uA from the core into a diode, 2 uA into the pmos diode
* nmos 1 uA a 4u/8u finger, vov about 0.25 V
xmnb IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=12u l=8u ng=3
xmnm PB IBIAS VSSA VSSA sg13_hv_nmos w=8u l=8u ng=2
* pmos unit 8u/8u at 2 uA: tail 2 units, output 8 units
xmpb PB PB VDDA VDDA sg13_hv_pmos w=8u l=8u ng=1
* holds vsg through 1 ns supply edges
xcpb PB VDDA cap_cmim w=20u l=20u

* boost: 4 uA more into the pmos diode, so tail and output triple
xmnx PBX IBIAS VSSA VSSA sg13_hv_nmos w=16u l=8u ng=4
xmsb PB BOOST_HV PBX VSSA sg13_hv_nmos w=2u l=0.45u ng=1

* first stage, 4 uA tail
xmt TAIL PB VDDA VDDA sg13_hv_pmos w=16u l=8u ng=2
* pair in its own well: no body effect, so 3.0 V at ss cold keeps the tail saturated
* w/l 15 for gm near 30 uS, 240 um2 for about 0.4 mV offset
* small gate: the tail's 1.7 V rise at start-up couples into vbg,
* and 900 um2 lifted vbg 8 % on a supply ramp
xm1 ND INN TAIL TAIL sg13_hv_pmos w=60u l=4u ng=4
xm2 N1 INP TAIL TAIL sg13_hv_pmos w=60u l=4u ng=4
* vbg comes from about 150 kOhm: the tail couples into inp through cgs
* and cost 11 deg of margin, so inp gets its own 3.75 pF
xcin INP VSSA cap_cmim w=50u l=50u
* long load: its offset falls with l, w/l 0.5 keeps vov below the second stage's vgs
* short enough to keep the mirror pole well above the ugf
xm3 ND ND VSSA VSSA sg13_hv_nmos w=10u l=20u ng=2
xm4 N1 ND VSSA VSSA sg13_hv_nmos w=10u l=20u ng=2

* second stage, 16 uA (14 uA in xm5, 2 uA in the divider)
* wide and short: weak inversion, high gm for the output pole
xm5 OUT N1 VSSA VSSA sg13_hv_nmos w=160u l=1u ng=8
* 16 uA: carries the miller slew (4 uA over 6.3 pF) into 10 pF and cc with
* xm5 still on; at 10 uA xm5 shut off, n1 wound down and vref overshot 6 %
xm6 OUT PB VDDA VDDA sg13_hv_pmos w=64u l=8u ng=8

* miller compensation, 6.3 pF, loop ugf 0.6 to 0.7 MHz
* 15.6 kOhm nulling resistor, above 1/gm5, so the zero is in the left half plane
xrz N1 NZ VSSA rppd w=0.5u l=30u b=0
xcc NZ OUT cap_cmim w=65u l=65u

* divider: 7 units over 40, gain 1.175, 13 kOhm units, 2 uA
* 1u x 50u units halve the ratio error of 0.5u x 25u
xdiv OUT FB VSSA nr_divider

* cf cancels the pole of rf||rg with the pair's gate: 8 deg more margin, 20 deg in boost
xcf OUT FB cap_cmim w=55u l=55u

* power-down clamps: out and the nmos gates low, the pmos gates high
xmc1 OUT ENB_HV VSSA VSSA sg13_hv_nmos w=2u l=0.45u ng=1
xmc2 N1 ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1
xmc3 ND ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1
xmc4 IBIAS ENB_HV VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1
xmc5 PB EN_HV VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1

* wire loads: fb and inn leave the block and join outside, about 30 fF each
xcwfb FB VSSA cap_cmim w=4.5u l=4.5u
xcwinn INN VSSA cap_cmim w=4.5u l=4.5u
.ends nr_buffer
