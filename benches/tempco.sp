tempco: VREF from 27 C down to -40 C and up to 85 C, EN high, KICK low
.include circuits/nr_analog.sp

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ven en_src 0 {vddd}
ren en_src EN 1k
vkick KICK 0 0
vboost BOOST 0 0

xana VDDA 0 VDDD EN KICK BOOST VREF FB FB nr_analog
xcload VREF 0 cap_cmim w=81.6u l=81.6u

* started point as the sweeps' first guess; ileg_min shows a sweep that lost it
.nodeset v(xana.pg)={vdd-1.03} v(xana.pc)={vdd-1.4} v(xana.ng)=1.5 v(xana.vbg)=1.04 v(VREF)=1.22
.nodeset v(xana.xstart.x)=0.56 v(xana.en_hv)={vdd} v(xana.enb_hv)=0
* the buffer's nodes too: without them the resized buffer's point failed at ss_cold
.nodeset v(xana.xbuf.n1)=0.6 v(xana.xbuf.nd)=0.9 v(xana.xbuf.tail)=1.8 v(FB)=1.04

.save v(VREF) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
dc temp 27 -40 -6.7
let vmax_cold = vecmax(v(VREF))
let vmin_cold = vecmin(v(VREF))
let ileg_cold = vecmin(abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]))
let vref_27 = v(VREF)[0]
dc temp 27 85 5.8
let vmax = max(vecmax(v(VREF)), dc1.vmax_cold)
let vmin = min(vecmin(v(VREF)), dc1.vmin_cold)
let tc_ppm = (vmax - vmin)/((vmax + vmin)/2)/125*1e6
let ileg_min_ua = 1e6*min(vecmin(abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])), dc1.ileg_cold)
let vref_27c = dc1.vref_27
echo "tc_ppm = $&tc_ppm"
echo "vref_27c_v = $&vref_27c"
echo "vref_min_v = $&vmin"
echo "vref_max_v = $&vmax"
echo "ileg_min_ua = $&ileg_min_ua"
.endc
.end
