pd: whole macro powered with EN low, clock running
.include circuits/nr_analog.sp
.include circuits/nr_top.sp

vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})
ren 0 EN 1k
vclk clk_src 0 pulse(0 {vddd} 100n 1n 1n 124n 250n)
rclk clk_src CLK 1k

xtop VDDA 0 VDDD 0 EN CLK READY VREF nr_top
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) i(vdda) @n.xtop.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
tran 5n 10u
meas tran idda avg i(vdda) from=5u to=10u
let idda_na = -1e9*idda
meas tran vref_v avg v(VREF) from=5u to=10u
let ileg = 1e6*abs(@n.xtop.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
meas tran ileg_ua avg ileg from=5u to=10u
echo "idda_na = $&idda_na"
echo "vref_pd_v = $&vref_v"
echo "ileg_ua = $&ileg_ua"
.endc
.end
