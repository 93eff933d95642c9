core: the bandgap voltage of the drawn core (INP, the buffer's input, at trim code 32) from 27 C down to -40 C and up to 85 C, EN high, KICK low
* signoff supplies nr_core, extracted from its layout; level shifters, start-up and buffer are schematics
.include circuits/nr_analog.sp
.include circuits/nr_ls.sp
.include circuits/nr_lsq.sp
.include circuits/nr_startup.sp
.include circuits/nr_prereg.sp
.include circuits/nr_buffer.sp
.include circuits/nr_divider.sp
.include circuits/nr_ptat.sp

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ven en_src 0 {vddd}
ren en_src EN 1k
vkick KICK 0 0
vboost BOOST 0 0

* trim code 32, the untrimmed tap; IPTAT sinks from a 1.5 V source
vtq TQ0 0 0
vipt IPTAT 0 1.5
xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB FB IPTAT nr_analog
xcload VREF 0 cap_cmim w=81.6u l=81.6u

* the extracted core's devices have no schematic names: its IBUF leg is read in the buffer's bias diode
.save v(xana.inp) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1

* each point is the operating point that a start-up from zero reaches at that temperature, KICK
* low: a .dc temp sweep from a guessed point failed to converge with the core on its
* pre-regulated supply, and a sweep can follow a false branch
optran 0 0 0 100n 30u 0
let vout = vector(21)
let ileg = vector(21)
let i = 0
foreach t -40 -33.3 -26.6 -19.9 -13.2 -6.5 0.2 6.9 13.6 20.3 27 32.8 38.6 44.4 50.2 56 61.8 67.6 73.4 79.2 85
  option temp=$t
  op
  let vout[i] = v(xana.inp)
  let ileg[i] = abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
  let i = i + 1
end
let vmax = vecmax(vout)
let vmin = vecmin(vout)
let tc_ppm = (vmax - vmin)/((vmax + vmin)/2)/125*1e6
let ileg_min_ua = 1e6*vecmin(ileg)
let vbg_27 = vout[10]
echo "tc_ppm = $&tc_ppm"
echo "vbg_27c_v = $&vbg_27"
echo "vbg_min_v = $&vmin"
echo "vbg_max_v = $&vmax"
echo "ileg_min_ua = $&ileg_min_ua"
.endc
.end
