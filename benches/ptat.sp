ptat: IPTAT against temperature and its pin's voltage, and VREF with the pin shorted or open
.include circuits/nr_analog.sp

* supplies from zero in 1 us, EN high with them, KICK low
vdda VDDA 0 pwl(0 0 1u {vdd})
vddd VDDD 0 pwl(0 0 1u {vddd})
ven en_src 0 pwl(0 0 1u {vddd})
ren en_src EN 1k
vkick KICK 0 0
vboost BOOST 0 0

* trim code 32, the untrimmed tap
vtq TQ0 0 0
xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB FB IPTAT nr_analog
xcload VREF 0 cap_cmim w=81.6u l=81.6u

* the pin's source: 1.5 V until 40 us, then 0.5 V, VDDA and 0 V (shorted to VSSA), 3 us each,
* then left open from 49 us; bpin is 1 Ohm until then
vipt pin_src 0 pwl(0 1.5 40u 1.5 40.2u 0.5 43u 0.5 43.2u {vdd} 46u {vdd} 46.2u 0)
bpin pin_src pin_meter I = (V(pin_src) - V(pin_meter))*pwl(time, 0, 1, 49u, 1, 49.2u, 1e-12)
vmeter pin_meter IPTAT 0
* the bias line to the column amplifiers, about 1 pF
xcpin IPTAT 0 cap_cmim w=26u l=26u

.save v(VREF) v(IPTAT) i(vmeter) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids] @n.xana.xpre.xmcp.nsg13_hv_pmos[ids]

.control
set num_threads=1

* the pin's cases at the corner's own temperature; each figure is a 1 us average at the end of
* its 3 us, against the pin at 1.5 V just before 40 us
tran 50n 52u
meas tran iref avg i(vmeter) from=39u to=40u
meas tran vref_ref avg v(VREF) from=39u to=40u
meas tran iearly avg i(vmeter) from=37u to=38u
meas tran vref_early avg v(VREF) from=37u to=38u
meas tran ilow avg i(vmeter) from=42u to=43u
meas tran vref_low avg v(VREF) from=42u to=43u
meas tran ihigh avg i(vmeter) from=45u to=46u
meas tran vref_high avg v(VREF) from=45u to=46u
meas tran vref_short avg v(VREF) from=48u to=49u
meas tran vref_open avg v(VREF) from=51u to=52u
meas tran vpin_open avg v(IPTAT) from=51u to=52u
meas tran vpin_low avg v(IPTAT) from=42u to=43u
let ileg = 1e6*abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
let clamp = 1e6*abs(@n.xana.xpre.xmcp.nsg13_hv_pmos[ids])
meas tran ileg_avg avg ileg from=39u to=40u
meas tran clamp_avg avg clamp from=39u to=40u

* the output's current rises with its voltage, so the two ends and 1.5 V bound its spread
let iptat_ua = 1e6*iref
let imax = ihigh
let imin = ilow
if iref gt imax
  let imax = iref
end
if iref lt imin
  let imin = iref
end
let iptat_comp_pct = 100*(imax - imin)/iref
* how far the start-up still moves the reference over 2 us, which the pin's figures include
let iptat_settle_pct = 100*(iref - iearly)/iref
let vref_settle_mv = 1e3*(vref_ref - vref_early)
let dvref_pin_mv = 1e3*(vref_high - vref_ref)
echo "dvref_pin_mv = $&dvref_pin_mv"
let dvref_pin_mv = 1e3*(vref_short - vref_ref)
echo "dvref_pin_mv = $&dvref_pin_mv"
let dvref_pin_mv = 1e3*(vref_open - vref_ref)
echo "dvref_pin_mv = $&dvref_pin_mv"
let dvref_low_mv = 1e3*(vref_low - vref_ref)
echo "dvref_low_mv = $&dvref_low_mv"
echo "iptat_ua = $&iptat_ua"
echo "iptat_comp_pct = $&iptat_comp_pct"
echo "iptat_settle_pct = $&iptat_settle_pct"
echo "vref_settle_mv = $&vref_settle_mv"
echo "vpin_low_v = $&vpin_low"
echo "vpin_open_v = $&vpin_open"
echo "ileg_ua = $&ileg_avg"
echo "clamp_ua = $&clamp_avg"

* IPTAT from -40 to 85 C, a start-up from zero at each temperature with the pin at 1.5 V
set temps = ( -40 0 27 85 )
setplot const
let kelvin = vector(4)
let ipt = vector(4)
let ilegs = vector(4)
let index = 0
foreach t $temps
  option temp=$t
  tran 50n 22u
  meas tran iend avg i(vmeter) from=21u to=22u
  let legs = abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
  meas tran legend avg legs from=21u to=22u
  let ipt[index] = iend
  let ilegs[index] = legend
  let kelvin[index] = $t + 273.15
  let index = index + 1
end
setplot const
let iptat_27c_ua = 1e6*ipt[2]
let ileg_min_ua = 1e6*vecmin(ilegs)
let deviation = (ipt/ipt[2])/(kelvin/300.15) - 1
let iptat_tdev_pct = 100*vecmax(deviation)
if -vecmin(deviation) gt vecmax(deviation)
  let iptat_tdev_pct = 100*vecmin(deviation)
end
echo "iptat_27c_ua = $&iptat_27c_ua"
echo "iptat_tdev_pct = $&iptat_tdev_pct"
echo "ileg_min_ua = $&ileg_min_ua"
print kelvin ipt deviation
.endc
.end
