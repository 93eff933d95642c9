model run: the compiled Verilog-A model wakes, EN falls for t_low and rises again, as in benches/model_pulse.sp
* run by scripts/model_bench.py in its run folder beside model_card.spice, once for each EN-low time;
* it rewrites the .param line of t_low
.include model_card.spice

.param t_low=0.5u
.param t_fall=4u t_rise={t_fall+t_low}
.param e1={0.1*vddd} e5={0.5*vddd} e9={0.9*vddd}

vdda VDDA 0 dc {vdd}
ven en_src 0 pwl(0 0 1u 0 1.00025u {e1} 1.0005u {e5} 1.00075u {e9} 1.001u {vddd}
+ {t_fall} {vddd} {t_fall+0.25n} {e9} {t_fall+0.5n} {e5} {t_fall+0.75n} {e1} {t_fall+1n} 0
+ {t_rise} 0 {t_rise+0.25n} {e1} {t_rise+0.5n} {e5} {t_rise+0.75n} {e9} {t_rise+1n} {vddd})
ren en_src EN 1k
* IPTAT sinks from a 1.5 V source, as in benches/model_block.sp
vipt IPTAT 0 1.5
n1 VDDA 0 EN VREF IPTAT nrmodel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 32u
wrdata model_pulse.dat v(VREF) v(EN)
.endc
.end
