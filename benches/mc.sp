mc: start-up from zero with KICK low, one mismatch sample a run
.include circuits/nr_analog.sp

* supplies from zero in 1 us, EN high with them
vdda VDDA 0 pwl(0 0 1u {vdd})
vddd VDDD 0 pwl(0 0 1u {vddd})
ven en_src 0 pwl(0 0 1u {vddd})
ren en_src EN 1k
vkick KICK 0 0
vboost BOOST 0 0

* trim code 32, the untrimmed tap; IPTAT sinks from a 1.5 V source
vtq TQ0 0 0
vipt IPTAT 0 1.5
xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB FB IPTAT nr_analog
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) i(vipt) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]
.save @n.xana.xstart.xmsp.nsg13_hv_pmos[ids] @n.xana.xstart.xmw.nsg13_hv_pmos[ids]
.save @n.xana.xstart.xminj.nsg13_hv_nmos[ids] @n.xana.xstart.xmk.nsg13_hv_nmos[ids]

.control
set num_threads=1
tran 10n 25u
meas tran vref_v avg v(VREF) from=23u to=25u
let vref_mv = 1e3*vref_v
let ileg = 1e6*abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_ua avg ileg from=23u to=25u
echo "vref_mv = $&vref_mv"
let ipin = 1e6*(-i(vipt))
meas tran iptat_end avg ipin from=23u to=25u
let iptat_ua = iptat_end
echo "iptat_ua = $&iptat_ua"

* start-up off: the kill leg's sink, the sense current times the nmos size ratio read from
* the devices, against the pull-up on X
let kill_ratio = (@n.xana.xstart.xmkl.nsg13_hv_nmos[w]/@n.xana.xstart.xmkl.nsg13_hv_nmos[l])/(@n.xana.xstart.xmsn.nsg13_hv_nmos[w]/@n.xana.xstart.xmsn.nsg13_hv_nmos[l])
let sense = abs(@n.xana.xstart.xmsp.nsg13_hv_pmos[ids])
let pullup = abs(@n.xana.xstart.xmw.nsg13_hv_pmos[ids])
let inject = abs(@n.xana.xstart.xminj.nsg13_hv_nmos[ids]) + abs(@n.xana.xstart.xmk.nsg13_hv_nmos[ids])
meas tran sense_end avg sense from=23u to=25u
meas tran pullup_end avg pullup from=23u to=25u
meas tran inject_end avg inject from=23u to=25u
let kill_margin = kill_ratio*sense_end/pullup_end
let inject_na = 1e9*inject_end
echo "kill_margin = $&kill_margin"
echo "inject_na = $&inject_na"
echo "ileg_ua = $&ileg_ua"
.endc
.end
