mc: start-up from zero with KICK low, one mismatch sample a run
.include circuits/nr_analog.sp

* supplies from zero in 1 us, EN high with them
vdda VDDA 0 pwl(0 0 1u {vdd})
vddd VDDD 0 pwl(0 0 1u {vddd})
ven en_src 0 pwl(0 0 1u {vddd})
ren en_src EN 1k
vkick KICK 0 0
vboost BOOST 0 0

xana VDDA 0 VDDD EN KICK BOOST VREF FB FB nr_analog
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) @n.xana.xcore.xmp2.nsg13_hv_pmos[ids]

.control
set num_threads=1
tran 10n 25u
meas tran vref_v avg v(VREF) from=23u to=25u
let vref_mv = 1e3*vref_v
let ileg = 1e6*abs(@n.xana.xcore.xmp2.nsg13_hv_pmos[ids])
meas tran ileg_ua avg ileg from=23u to=25u
echo "vref_mv = $&vref_mv"
echo "ileg_ua = $&ileg_ua"
.endc
.end
