step: settled macro, VDDA steps 100 mV toward 3.3 V and back with 1 ns edges
.include circuits/nr_analog.sp

* step up from 3.3 V and below, down from above
.param dv = {vdd > 3.31 ? -0.1 : 0.1}
vdda VDDA 0 pwl(0 0 200n {vdd} 20u {vdd} 20.001u {vdd+dv} 30u {vdd+dv} 30.001u {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})

* wake-up as the sequencer does it: EN at 0.5 us, KICK and BOOST for 4 us
ven en_src 0 pwl(0 0 500n 0 501n {vddd})
ren en_src EN 1k
vkick kick_src 0 pwl(0 0 500n 0 501n {vddd} 4.5u {vddd} 4.501u 0)
rkick kick_src KICK 1k
vboost boost_src 0 pwl(0 0 500n 0 501n {vddd} 4.5u {vddd} 4.501u 0)
rboost boost_src BOOST 1k

* trim code 32, the untrimmed tap; IPTAT sinks from a 1.5 V source
vtq TQ0 0 0
vipt IPTAT 0 1.5
xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB FB IPTAT nr_analog
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
tran 2n 40u
meas tran vref_before avg v(VREF) from=18u to=20u
let dev = abs(v(VREF) - vref_before)
meas tran dev_max max dev from=20u to=40u
let dvref_mv = 1e3*dev_max
let ileg = 1e6*abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_ua avg ileg from=18u to=20u
echo "dvref_mv = $&dvref_mv"
echo "vref_v = $&vref_before"
echo "ileg_ua = $&ileg_ua"
.endc
.end
