ramp: EN high, KICK and BOOST low, no clock, VDDA ramped from a zero state
.include circuits/nr_analog.sp

* run 1 (reference): VDDA up in 1 us, EN at 2 us with a 4 us KICK, as the sequencer would
* run 2: VDDA ramps over tramp with EN high throughout and KICK low
.param tramp = 1u
.param tr_run = 1u en_at = 2u kick_on = 1
vdda VDDA 0 pwl(0 0 {tr_run} {vdd})
vddd VDDD 0 {vddd}
ven en_src 0 pwl(0 0 {en_at} 0 {en_at+1n} {vddd})
ren en_src EN 1k
vkick kick_src 0 pwl(0 0 {en_at} 0 {en_at+1n} {kick_on*vddd} {en_at+4u} {kick_on*vddd} {en_at+4u+1n} 0)
rkick kick_src KICK 1k
vboost BOOST 0 0

* parameter readers for the control block
vtramp tramp_node 0 {tramp}

* trim code 32, the untrimmed tap; IPTAT sinks from a 1.5 V source
vtq TQ0 0 0
vipt IPTAT 0 1.5
xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB FB IPTAT nr_analog
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(VDDA) v(tramp_node) v(xana.VQ) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10n 30u
let ileg = 1e6*abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_ref_ua avg ileg from=28u to=30u
echo "ileg_ref_ua = $&ileg_ref_ua"
wrdata ramp_ref.dat v(VREF)

* ramp run lasts until 25 us after VDDA crosses min(3.0 V, vdd - 1 mV)
let tr = v(tramp_node)[0]
let vtop = v(VDDA)[length(v(VDDA)) - 1]
let tzero = tr*min(3.0, vtop - 1e-3)/vtop
let tstop = tzero + 25u
let tstep = tstop/4000
let tend = tstop - 2u
set tstop_s = "$&tstop"
set tstep_s = "$&tstep"
set tend_s = "$&tend"
alterparam tr_run = $&tr
alterparam en_at = 0
alterparam kick_on = 0
reset
tran $tstep_s $tstop_s
let ileg = 1e6*abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_ua avg ileg from=$tend_s to=$tstop_s
echo "ileg_ua = $&ileg_ua"

* the core's supply once it has first come up: its least value after reaching 90 % of its end
meas tran vq_end avg v(xana.VQ) from=$tend_s to=$tstop_s
let vq_up = 0.9*vq_end
meas tran t_vq_up when v(xana.VQ)=$&vq_up rise=1
meas tran vq_min min v(xana.VQ) from=$&t_vq_up to=$tstop_s
echo "vq_end_v = $&vq_end"
echo "vq_min_v = $&vq_min"
wrdata ramp.dat v(VREF) v(VDDA)
.endc
.end
