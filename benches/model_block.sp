model block runs: nr_analog, EN high, KICK low: ac from VDDA, VREF at the supply's ends and at trim codes 0 and 63, VREF and IPTAT every 5 C
* run by scripts/model_bench.py in its run folder, beside the signoff header and cell netlist
.include header.spice
.include cells.spice
.include nr_analog.sp

vdda VDDA 0 dc {vdd} ac 1
vddd VDDD 0 {vddd}

* logic through 1 kohm: en high, kick and boost low
ven en_src 0 {vddd}
ren en_src EN 1k
vkick kick_src 0 0
rkick kick_src KICK 1k
vboost boost_src 0 0
rboost boost_src BOOST 1k

* fb and inn joined, as in nr_top
* the trim code's bits, one source each (TQ0 the lowest): code 32, the untrimmed tap, until the
* control section alters them; IPTAT sinks from a 1.5 V source
vtq0 TQ0 0 0
vtq1 TQ1 0 0
vtq2 TQ2 0 0
vtq3 TQ3 0 0
vtq4 TQ4 0 0
vtq5 TQ5 0 {vddd}
vipt IPTAT 0 1.5
xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 VREF FB FB IPTAT nr_analog

* adc reference load, 10 pF
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(VDDA) v(VDDD) i(vdda) i(vipt) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every operating point is the one a start-up from zero reaches, KICK low (as benches/tempco.sp);
* each line "blk KIND ..." is read by scripts/model_bench.py; echo prints six digits, so VREF is
* printed as mV above 1 V (0.1 uV a digit) and IPTAT, the current the pin sinks from vipt, as uA
optran 0 0 0 100n 30u 0

* at the corner's temperature and supply: the point, the ac run, then the supply's ends
op
set vdd0 = "$&v(VDDA)"
set vq1 = "$&v(VDDD)"
let ileg = abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
let idda = abs(i(vdda))
let vr_mv = (v(VREF) - 1)*1e3
echo "blk op $vdd0 $&vr_mv $&ileg $&idda"
ac dec 20 1 10meg
wrdata block_ac.dat v(VREF)
foreach vs 3.0 3.6
  alter vdda dc = $vs
  op
  let ileg = abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
  let vr_mv = (v(VREF) - 1)*1e3
  echo "blk vdd $vs $&vr_mv $&ileg"
end
alter vdda dc = $vdd0

* trim codes 0 (every bit low) and 63 (every bit high), then code 32 again
alter vtq5 dc = 0
op
let vr_mv = (v(VREF) - 1)*1e3
echo "blk code 0 $&vr_mv"
alter vtq0 dc = $vq1
alter vtq1 dc = $vq1
alter vtq2 dc = $vq1
alter vtq3 dc = $vq1
alter vtq4 dc = $vq1
alter vtq5 dc = $vq1
op
let vr_mv = (v(VREF) - 1)*1e3
echo "blk code 63 $&vr_mv"
alter vtq0 dc = 0
alter vtq1 dc = 0
alter vtq2 dc = 0
alter vtq3 dc = 0
alter vtq4 dc = 0

.endc
.end
