states: the macro started from the false states that an operating point once reported
.include circuits/nr_ls.sp
.param vbg0=2.0 pg_drop=2.0 ng0=1.7

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* en high, kick and boost low, as in the running macro
xlsen VDDA 0 VDDD VDDD EN_HV ENB_HV nr_ls
xlskick VDDA 0 VDDD 0 KICK_HV KICKB_HV nr_ls
xlsboost VDDA 0 VDDD 0 BOOST_HV BOOSTB_HV nr_ls
xpre VDDA 0 VQ NG EN_HV ENB_HV nr_prereg
xcore VQ 0 EN_HV ENB_HV NG PG PC VBG IBUF nr_core
xstart VQ 0 ENB_HV KICK_HV KICKB_HV NG PG PC nr_startup
xbuf VDDA 0 VBG FB FB VREF IBUF EN_HV ENB_HV BOOST_HV nr_buffer
xcload VREF 0 cap_cmim w=81.6u l=81.6u

* run 1: VBG at 2.0 V with the mirror wide open, as an operating point at -40 C once settled
* run 2: VBG at 0.9 V with the legs nearly off, the branch that the same sweep then followed
.ic v(VBG)={vbg0} v(PG)={vdd-pg_drop} v(PC)={vdd-pg_drop-0.4} v(NG)={ng0} v(VREF)={1.175*vbg0}

.save v(VREF) v(VBG) @n.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
tran 10n 25u
meas tran vref_high avg v(VREF) from=23u to=25u
let ileg = 1e6*abs(@n.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_high avg ileg from=23u to=25u
set vref_high = "$&vref_high"
set ileg_high = "$&ileg_high"

alterparam vbg0=0.9
alterparam pg_drop=0.8
alterparam ng0=1.3
reset
tran 10n 25u
meas tran vref_low avg v(VREF) from=23u to=25u
let ileg = 1e6*abs(@n.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_low avg ileg from=23u to=25u

echo "vref_v = $vref_high"
echo "vref_v = $&vref_low"
echo "ileg_high_ua = $ileg_high"
echo "ileg_low_ua = $&ileg_low"
.endc

.end
