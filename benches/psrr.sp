nr_analog supply rejection: ac from VDDA to VREF, loop closed
.include circuits/nr_analog.sp

* supplies, ac on vdda only
vdda VDDA 0 dc {vdd} ac 1
vssa VSSA 0 0
vddd VDDD 0 {vddd}

* logic through 1 kohm: en high, kick and boost low
ven en_src 0 {vddd}
ren en_src EN 1k
vkick kick_src 0 0
rkick kick_src KICK 1k
vboost boost_src 0 0
rboost boost_src BOOST 1k

* fb and inn joined, as in nr_top
* trim code 32, the untrimmed tap; IPTAT sinks from a 1.5 V source
vtq TQ0 0 0
vipt IPTAT 0 1.5
xana VDDA VSSA VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB FB IPTAT nr_analog

* adc reference load, 10 pF
xcload VREF VSSA cap_cmim w=81.6u l=81.6u

.save v(VREF) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]
.save @n.xana.xstart.xmsp.nsg13_hv_pmos[ids] @n.xana.xstart.xmw.nsg13_hv_pmos[ids]

.control
set num_threads=1

* operating point from a start-up from zero, supplies stepped, KICK low: the macro's own
* start-up sets the point, so no node hints and no false state; Newton, gmin and source
* stepping from a guess failed with the core on its pre-regulated supply
optran 0 0 0 100n 30u 0

* leg current of the operating point that the ac run linearizes
op
let ileg_ua = 1e6*abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
let vref_op = v(VREF)
set ileg = "$&ileg_ua"
set vref = "$&vref_op"

* start-up off at the same point: the kill leg's sink, the sense current times the nmos size ratio
* read from the devices, against the pull-up on X
let kill_ratio = (@n.xana.xstart.xmkl.nsg13_hv_nmos[w]/@n.xana.xstart.xmkl.nsg13_hv_nmos[l])/(@n.xana.xstart.xmsn.nsg13_hv_nmos[w]/@n.xana.xstart.xmsn.nsg13_hv_nmos[l])
let kill_margin = kill_ratio*abs(@n.xana.xstart.xmsp.nsg13_hv_pmos[ids])/abs(@n.xana.xstart.xmw.nsg13_hv_pmos[ids])
set margin = "$&kill_margin"

ac dec 20 1 10meg
* the gain for the datasheet's plot, in the run folder
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdb(VREF)
meas ac gain_10 find vdb(VREF) at=10
meas ac gain_1k find vdb(VREF) at=1k
meas ac gain_100k find vdb(VREF) at=100k
meas ac gain_worst max vdb(VREF) from=1 to=10meg
let psrr_1k = -gain_1k
let psrr_10 = -gain_10
let psrr_100k = -gain_100k
let psrr_min = -gain_worst

* frequency of the least rejection, by a search of the sweep's points
let gain = vdb(VREF)
let freq = real(frequency)
let point = 0
let worst = 0
while point < length(gain)
  if gain[point] > gain[worst]
    let worst = point
  end
  let point = point + 1
end
let psrr_min_khz = freq[worst]/1e3

if $ileg > 1
  echo "psrr_1k_db = $&psrr_1k"
else
  echo "psrr: core not started at the operating point, no rejection figure"
end
echo "psrr_10_db = $&psrr_10"
echo "psrr_100k_db = $&psrr_100k"
echo "psrr_min_db = $&psrr_min"
echo "psrr_min_khz = $&psrr_min_khz"
echo "kill_margin = $margin"
echo "ileg_ua = $ileg"
echo "vref_op_v = $vref"
.endc

.end
