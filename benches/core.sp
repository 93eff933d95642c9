core: VBG of the drawn core from 27 C down to -40 C and up to 85 C, EN high, KICK low
* signoff supplies nr_core, extracted from its layout; level shifters, start-up and buffer are schematics
.include circuits/nr_analog.sp
.include circuits/nr_ls.sp
.include circuits/nr_startup.sp
.include circuits/nr_buffer.sp
.include circuits/nr_divider.sp

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ven en_src 0 {vddd}
ren en_src EN 1k
vkick KICK 0 0
vboost BOOST 0 0

xana VDDA 0 VDDD EN KICK BOOST VREF FB FB nr_analog
xcload VREF 0 cap_cmim w=81.6u l=81.6u

* started point as the sweeps' first guess; ileg_min_ua shows a sweep that lost it
.nodeset v(xana.pg)={vdd-1.03} v(xana.pc)={vdd-1.4} v(xana.ng)=1.5 v(xana.vbg)=1.04 v(VREF)=1.22
.nodeset v(xana.xstart.x)=0.56 v(xana.en_hv)={vdd} v(xana.enb_hv)=0

* the extracted core's devices have no schematic names: its IBUF leg is read in the buffer's bias diode
.save v(xana.vbg) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
dc temp 27 -40 -6.7
let vmax_cold = vecmax(v(xana.vbg))
let vmin_cold = vecmin(v(xana.vbg))
let ileg_cold = vecmin(abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]))
let vbg_27 = v(xana.vbg)[0]
dc temp 27 85 5.8
let vmax = max(vecmax(v(xana.vbg)), dc1.vmax_cold)
let vmin = min(vecmin(v(xana.vbg)), dc1.vmin_cold)
let tc_ppm = (vmax - vmin)/((vmax + vmin)/2)/125*1e6
let ileg_min_ua = 1e6*min(vecmin(abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])), dc1.ileg_cold)
let vbg_27c = dc1.vbg_27
echo "tc_ppm = $&tc_ppm"
echo "vbg_27c_v = $&vbg_27c"
echo "vbg_min_v = $&vmin"
echo "vbg_max_v = $&vmax"
echo "ileg_min_ua = $&ileg_min_ua"
.endc
.end
