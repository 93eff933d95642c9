dip: EN high, started macro, VDDA dips to vdip for 20 us and returns, KICK low after the wake-up
.include circuits/nr_analog.sp

* wake-up as the sequencer does it: VDDA up in 1 us, EN at 1 us with a 4 us KICK
* dip at 20 us: down to vdip in 1 us, held 20 us, back in 1 us
.param vdip = 0.9
.param t_dip = 20u
vdda VDDA 0 pwl(0 0 1u {vdd} {t_dip} {vdd} {t_dip+1u} {vdip} {t_dip+21u} {vdip} {t_dip+22u} {vdd})
vddd VDDD 0 {vddd}
ven en_src 0 pwl(0 0 1u 0 1.001u {vddd})
ren en_src EN 1k
vkick kick_src 0 pwl(0 0 1u 0 1.001u {vddd} 5u {vddd} 5.001u 0)
rkick kick_src KICK 1k
vboost BOOST 0 0

* trim code 32, the untrimmed tap; IPTAT sinks from a 1.5 V source
vtq TQ0 0 0
vipt IPTAT 0 1.5
xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB FB IPTAT nr_analog
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(VDDA) v(xana.VQ) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run to 25 us after VDDA recrosses min(3.0 V, vdd - 1 mV) on its way back
tran 10n 67u
let ileg = 1e6*abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_before_ua avg ileg from=18u to=20u
meas tran ileg_ua avg ileg from=65u to=67u
echo "ileg_before_ua = $&ileg_before_ua"
echo "ileg_ua = $&ileg_ua"

* the core's supply after VDDA returns: its least value after reaching 90 % of its end again
meas tran vq_end avg v(xana.VQ) from=65u to=67u
let vq_up = 0.9*vq_end
meas tran t_vq_up when v(xana.VQ)=$&vq_up rise=1 from=41u
meas tran vq_min min v(xana.VQ) from=$&t_vq_up to=67u
echo "vq_end_v = $&vq_end"
echo "vq_min_v = $&vq_min"
wrdata dip.dat v(VREF) v(VDDA)
.endc
.end
