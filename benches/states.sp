states: the macro started from the false states that an operating point once reported
.include circuits/nr_ls.sp
.param vbg0=2.0 pg_drop=2.0 ng0=1.7

* supplies ramp from 0 V, so the operating point is the all-zero one
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})

* en high, kick and boost low, as in the running macro
xlsen VDDA 0 VDDD VDDD EN_HV ENB_HV nr_ls
xlskick VDDA 0 VDDD 0 KICK_HV KICKB_HV nr_ls
xlsboost VDDA 0 VDDD 0 BOOST_HV BOOSTB_HV nr_ls
xpre VDDA 0 VQ NG PG PC EN_HV ENB_HV nr_prereg
* trim code 32: T5 high, the rest low; the high lines at VDDA, above the VQ level that the
* shifters drive them to in the macro (the tree only needs them on)
xcore VQ 0 EN_HV ENB_HV NG PG PC VBG IBUF INP 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA 0 nr_core
xstart VQ 0 ENB_HV KICK_HV KICKB_HV NG PG PC nr_startup
xbuf VDDA 0 INP FB FB VREF IBUF EN_HV ENB_HV BOOST_HV nr_buffer
xptat VQ 0 PG PC EN_HV ENB_HV IPTAT nr_ptat
xcload VREF 0 cap_cmim w=81.6u l=81.6u
* the PTAT output sinks from 1.5 V, as in the macro's other benches
vipt IPTAT 0 1.5

* run 1: VBG at 2.0 V with the mirror wide open, as an operating point at -40 C once settled
* run 2: VBG at 0.9 V with the legs nearly off, the branch that the same sweep then followed
* the state is held through 1 S while the supplies ramp and let go at 2 us; held by .ic in
* the operating point, it did not converge at -40 C
bhvbg VBG 0 I = (V(VBG) - vbg0*V(VDDA)/vdd)*pwl(time, -1, 1, 2u, 1, 2.001u, 0, 1, 0)
bhpg PG 0 I = (V(PG) - (vdd - pg_drop)*V(VDDA)/vdd)*pwl(time, -1, 1, 2u, 1, 2.001u, 0, 1, 0)
bhpc PC 0 I = (V(PC) - (vdd - pg_drop - 0.4)*V(VDDA)/vdd)*pwl(time, -1, 1, 2u, 1, 2.001u, 0, 1, 0)
bhng NG 0 I = (V(NG) - ng0*V(VDDA)/vdd)*pwl(time, -1, 1, 2u, 1, 2.001u, 0, 1, 0)
bhvref VREF 0 I = (V(VREF) - 1.175*vbg0*V(VDDA)/vdd)*pwl(time, -1, 1, 2u, 1, 2.001u, 0, 1, 0)

.save v(VREF) v(VBG) @n.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
tran 10n 27u
meas tran vbg_start_high find v(VBG) at=2u
meas tran vref_high avg v(VREF) from=25u to=27u
let ileg = 1e6*abs(@n.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_high avg ileg from=25u to=27u
set vref_high = "$&vref_high"
set vbg_start_high = "$&vbg_start_high"
set ileg_high = "$&ileg_high"

alterparam vbg0=0.9
alterparam pg_drop=0.8
alterparam ng0=1.3
reset
tran 10n 27u
meas tran vbg_start_low find v(VBG) at=2u
meas tran vref_low avg v(VREF) from=25u to=27u
let ileg = 1e6*abs(@n.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_low avg ileg from=25u to=27u

echo "vref_v = $vref_high"
echo "vref_v = $&vref_low"
echo "ileg_high_ua = $ileg_high"
echo "ileg_low_ua = $&ileg_low"
echo "vbg_start_high_v = $vbg_start_high"
echo "vbg_start_low_v = $&vbg_start_low"
.endc

.end
