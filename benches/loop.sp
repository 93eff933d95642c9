nr_buffer loop gain: tian probe between FB and INN, normal and boost bias
.include circuits/nr_analog.sp

* supplies
vdda VDDA 0 {vdd}
vssa VSSA 0 0
vddd VDDD 0 {vddd}

* logic through 1 kohm: en high, kick low, boost set per run
ven en_src 0 {vddd}
ren en_src EN 1k
vkick kick_src 0 0
rkick kick_src KICK 1k
vboost boost_src 0 {boost*vddd}
rboost boost_src BOOST 1k

* trim code 32, the untrimmed tap; IPTAT sinks from a 1.5 V source
vtq TQ0 0 0
vipt IPTAT 0 1.5
xana VDDA VSSA VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB INN IPTAT nr_analog

* adc reference load, 10 pF
xcload VREF VSSA cap_cmim w=81.6u l=81.6u

* tian probe: series voltage source, shunt current source into fb
vprobe INN FB dc 0 ac {vac}
iprobe VSSA FB dc 0 ac {iac}
.param vac=1 iac=0 boost=0

.save v(VREF) v(FB) v(INN) i(vprobe) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1

foreach bias 0 1
  alterparam boost=$bias
  alterparam vac=1
  alterparam iac=0
  reset

  * operating point from a start-up from zero, KICK low, as in the psrr bench; reset clears it
  optran 0 0 0 100n 30u 0

  * leg current of the operating point that the ac runs linearize
  op
  let ileg_ua = 1e6*abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])
  let vref_op = v(VREF)
  set ileg = "$&ileg_ua"
  set vref = "$&vref_op"

  * voltage injection, then current injection
  ac dec 40 0.1 1g
  set plot_v = $curplot
  alterparam vac=0
  alterparam iac=1
  reset
  optran 0 0 0 100n 30u 0
  ac dec 40 0.1 1g
  set plot_i = $curplot

  * return ratio from both runs
  let tv = -{$plot_v}.v(FB)/{$plot_v}.v(INN)
  let ix = -{$plot_i}.i(vprobe)
  let ti = (1 - ix)/ix
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac ugf when loop_mag=1 fall=1
  meas ac phase_ugf find loop_phase when loop_mag=1 fall=1
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  let dcgain_db = db(loop_mag[0])

  * an operating point without core current has nothing to judge
  if $ileg > 1
    echo "pm_deg = $&pm"
  else
    echo "loop: core not started at the operating point, no phase margin"
  end
  if $bias = 0
    echo "ugf_mhz = $&ugf_mhz"
    echo "dcgain_db = $&dcgain_db"
  else
    echo "ugf_boost_mhz = $&ugf_mhz"
    echo "dcgain_boost_db = $&dcgain_db"
  end
  echo "ileg_ua = $ileg"
  echo "vref_op_v = $vref"
end
.endc

.end
