pd: whole macro powered with EN low, clock running
.include circuits/nr_analog.sp
.include circuits/nr_top.sp

vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})
ren 0 EN 1k
* 1 ns edges in four segments, as in the wake bench
vclk clk_src 0 pwl(0 0 0.25n {0.1*vddd} 0.5n {0.5*vddd} 0.75n {0.9*vddd} 1n {vddd}
+ 125n {vddd} 125.25n {0.9*vddd} 125.5n {0.5*vddd} 125.75n {0.1*vddd} 126n 0 250n 0) r=0 td=100n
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
