model block run: nr_analog wakes, EN falls for t_low while KICK and BOOST are high, and rises again
* run by scripts/model_bench.py in its run folder, beside the signoff header and cell netlist, once
* for each EN-low time; it rewrites the .param line of t_low and t_kick2
.include header.spice
.include cells.spice
.include nr_analog.sp

.param t_low=0.5u t_kick2=4.85u
.param t_fall=4u t_rise={t_fall+t_low}

* supplies rise from zero in 200 ns, EN held low (as benches/wake.sp)
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})

* EN high from 1 us to t_fall and again from t_rise, 1 ns edges in four segments
.param e1={0.1*vddd} e5={0.5*vddd} e9={0.9*vddd}
ven en_src 0 pwl(0 0 1u 0 1.00025u {e1} 1.0005u {e5} 1.00075u {e9} 1.001u {vddd}
+ {t_fall} {vddd} {t_fall+0.25n} {e9} {t_fall+0.5n} {e5} {t_fall+0.75n} {e1} {t_fall+1n} 0
+ {t_rise} 0 {t_rise+0.25n} {e1} {t_rise+0.5n} {e5} {t_rise+0.75n} {e9} {t_rise+1n} {vddd})
ren en_src EN 1k

* KICK and BOOST as nr_seq drives them with the 4 MHz clock of benches/wake.sp (rising edges at
* 0.1 us + k 0.25 us): high from the second edge after EN, 1.35 us, until EN's reset at t_fall;
* again from the second edge after t_rise (t_kick2) for 16 cycles
ven_kick kick_src 0 pwl(0 0 1.35u 0 1.35025u {e1} 1.3505u {e5} 1.35075u {e9} 1.351u {vddd}
+ {t_fall+1n} {vddd} {t_fall+1.25n} {e9} {t_fall+1.5n} {e5} {t_fall+1.75n} {e1} {t_fall+2n} 0
+ {t_kick2} 0 {t_kick2+0.25n} {e1} {t_kick2+0.5n} {e5} {t_kick2+0.75n} {e9} {t_kick2+1n} {vddd}
+ {t_kick2+4u} {vddd} {t_kick2+4.00025u} {e9} {t_kick2+4.0005u} {e5} {t_kick2+4.00075u} {e1} {t_kick2+4.001u} 0)
rkick kick_src KICK 1k
rboost kick_src BOOST 1k

* fb and inn joined, as in nr_top
* trim code 32, the untrimmed tap; IPTAT sinks from a 1.5 V source
vtq TQ0 0 0
vipt IPTAT 0 1.5
xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB FB IPTAT nr_analog

* adc reference load, 10 pF
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(EN)

.control
set num_threads=1
tran 5n 32u
set wr_singlescale
set wr_vecnames
wrdata block_pulse.dat v(VREF) v(EN)
.endc
.end
