model temperature point: nr_analog, EN high, KICK low, VREF and IPTAT at one temperature, VREF and IPTAT every 5 C
* run by scripts/model_bench.py in its run folder, beside the signoff header and cell netlist, once
* for each temperature of its list (the script sets the temperature line)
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

* the operating point that a start-up from zero reaches at this temperature, KICK low (as
* benches/tempco.sp); the line "blk temp ..." is read by scripts/model_bench.py; VREF as mV above
* 1 V and IPTAT, the current the pin sinks from vipt, as uA
optran 0 0 0 100n 30u 0
set tc = 27
option temp=$tc
op
let ileg = abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
let vr_mv = (v(VREF) - 1)*1e3
let ipt_ua = -i(vipt)*1e6
echo "blk temp $tc $&vr_mv $&ileg $&ipt_ua"
.endc
.end
