model run: the compiled Verilog-A model wakes from power-down, EN at 1 us as in benches/model_wake.sp
* run by scripts/model_bench.py in its run folder beside model_card.spice
.include model_card.spice

vdda VDDA 0 dc {vdd}
ven en_src 0 pwl(0 0 1u 0 1.00025u {0.1*vddd} 1.0005u {0.5*vddd} 1.00075u {0.9*vddd} 1.001u {vddd})
ren en_src EN 1k
* IPTAT sinks from a 1.5 V source, as in benches/model_block.sp
vipt IPTAT 0 1.5
n1 VDDA 0 EN VREF IPTAT nrmodel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 26u
wrdata model_wake.dat v(VREF) v(EN)
.endc
.end
