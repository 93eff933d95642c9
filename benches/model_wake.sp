model block run: nr_analog wakes from power-down, EN at 1 us, KICK and BOOST as the sequencer drives them
* run by scripts/model_bench.py in its run folder, beside the signoff header and cell netlist
.include header.spice
.include cells.spice
.include nr_analog.sp

* supplies rise from zero in 200 ns, EN held low (as benches/wake.sp)
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vddd})

* logic through 1 kohm with 1 ns edges in four segments; with the 4 MHz clock of benches/wake.sp
* (rising edges at 0.1 us + k 0.25 us) nr_seq raises KICK and BOOST at the second edge after EN,
* 1.35 us, for 16 cycles, to 5.35 us
ven en_src 0 pwl(0 0 1u 0 1.00025u {0.1*vddd} 1.0005u {0.5*vddd} 1.00075u {0.9*vddd} 1.001u {vddd})
ren en_src EN 1k
vkick kick_src 0 pwl(0 0 1.35u 0 1.35025u {0.1*vddd} 1.3505u {0.5*vddd} 1.35075u {0.9*vddd} 1.351u {vddd}
+ 5.35u {vddd} 5.35025u {0.9*vddd} 5.3505u {0.5*vddd} 5.35075u {0.1*vddd} 5.351u 0)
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
tran 5n 26u
set wr_singlescale
set wr_vecnames
wrdata block_wake.dat v(VREF) v(EN)
.endc
.end
