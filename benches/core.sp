core: VBG of the drawn core from 27 C down to -40 C and up to 85 C, EN high, KICK low
* signoff supplies nr_core, extracted from its layout; start-up and buffer are schematics
.include circuits/nr_startup.sp
.include circuits/nr_buffer.sp
.include circuits/nr_divider.sp

vdda VDDA 0 {vdd}

* en high, kick and boost low as static levels: the level shifters' REF and M nodes have
* no DC path at ss, -40 C, and with them in the deck the sweep lost its branch there
ven EN_HV 0 {vdd}
venb ENB_HV 0 0
vkick KICK_HV 0 0
vkickb KICKB_HV 0 {vdd}
vboost BOOST_HV 0 0

* nr_analog less its level shifters, with its wire loads
xcore VDDA 0 EN_HV ENB_HV NG PG PC VBG IBUF nr_core
xstart VDDA 0 ENB_HV KICK_HV KICKB_HV NG PG PC nr_startup
xbuf VDDA 0 VBG FB FB VREF IBUF EN_HV ENB_HV BOOST_HV nr_buffer
xcwng NG 0 cap_cmim w=3.6u l=3.6u
xcwpg PG 0 cap_cmim w=3.6u l=3.6u
xcwpc PC 0 cap_cmim w=3.6u l=3.6u
xcwibuf IBUF 0 cap_cmim w=3.6u l=3.6u
xcload VREF 0 cap_cmim w=81.6u l=81.6u

* started point as the sweeps' first guess; ileg_min_ua shows a sweep that lost it
.nodeset v(PG)={vdd-1.03} v(PC)={vdd-1.4} v(NG)=1.5 v(VBG)=1.04 v(VREF)=1.22
.nodeset v(xstart.x)=0.56

* the extracted core's devices have no schematic names: its IBUF leg is read in the buffer's bias diode
.save v(VBG) @n.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
dc temp 27 -40 -6.7
let vmax_cold = vecmax(v(VBG))
let vmin_cold = vecmin(v(VBG))
let ileg_cold = vecmin(abs(@n.xbuf.xmnb.nsg13_hv_nmos[ids]))
let vbg_27 = v(VBG)[0]
dc temp 27 85 5.8
let vmax = max(vecmax(v(VBG)), dc1.vmax_cold)
let vmin = min(vecmin(v(VBG)), dc1.vmin_cold)
let tc_ppm = (vmax - vmin)/((vmax + vmin)/2)/125*1e6
let ileg_min_ua = 1e6*min(vecmin(abs(@n.xbuf.xmnb.nsg13_hv_nmos[ids])), dc1.ileg_cold)
let vbg_27c = dc1.vbg_27
echo "tc_ppm = $&tc_ppm"
echo "vbg_27c_v = $&vbg_27c"
echo "vbg_min_v = $&vmin"
echo "vbg_max_v = $&vmax"
echo "ileg_min_ua = $&ileg_min_ua"
.endc
.end
