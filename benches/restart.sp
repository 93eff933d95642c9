restart: nr_analog wakes and settles, EN falls for t_low and returns 20 ns before a clock edge
.include circuits/nr_analog.sp

.param t_low=50n
* the 4 MHz clock of benches/wake.sp rises at 0.1 us + k 0.25 us; EN returns 20 ns before the edge
* at 21.1 us, 20 us after the wake, and READY at its shortest count rises 49 periods after EN's
* return (scripts/settle.py restart, --ready-after in signoff/needref.toml)
.param t_edge=21.1u
.param t_rise={t_edge-20n} t_fall={t_rise-t_low}
.param t_stop={t_rise+16u}
.csparam t_stop={t_stop}

* supplies rise from zero in 200 ns, EN held low (as benches/wake.sp)
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})

* EN high from 1 us to t_fall and again from t_rise, 1 ns edges in four segments
.param e1={0.1*vddd} e5={0.5*vddd} e9={0.9*vddd}
ven en_src 0 pwl(0 0 1u 0 1.00025u {e1} 1.0005u {e5} 1.00075u {e9} 1.001u {vddd}
+ {t_fall} {vddd} {t_fall+0.25n} {e9} {t_fall+0.5n} {e5} {t_fall+0.75n} {e1} {t_fall+1n} 0
+ {t_rise} 0 {t_rise+0.25n} {e1} {t_rise+0.5n} {e5} {t_rise+0.75n} {e9} {t_rise+1n} {vddd})
ren en_src EN 1k

* KICK and BOOST as nr_seq drives them: high from the second clock edge after EN (1.35 us) for
* 16 cycles, and again from the edge after the one that takes EN's return
.param t_kick2={t_edge+250n}
ven_kick kick_src 0 pwl(0 0 1.35u 0 1.35025u {e1} 1.3505u {e5} 1.35075u {e9} 1.351u {vddd}
+ 5.35u {vddd} 5.35025u {e9} 5.3505u {e5} 5.35075u {e1} 5.351u 0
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
* the wake bench's 4 ns step limit
tran 5n $&t_stop 0 4n
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(VREF) v(EN)
let vref_end = v(VREF)[length(time)-1]
echo "vref_end_v = $&vref_end"
.endc
.end
