model sweeps: the compiled Verilog-A model, EN high: VREF from -40 to 125 C, PSRR from 1 Hz to 100 MHz
* run by scripts/model_sweeps.py in its own folder; model_card.spice holds the committed
* parameters of one corner, its .temp and .param vdd
.include model_card.spice

vdda VDDA 0 dc {vdd} ac 1
ven EN 0 {vddd}
* IPTAT sinks from a 1.5 V source, as in benches/model_block.sp
vipt IPTAT 0 1.5
n1 VDDA 0 EN VREF IPTAT nrmodel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1 100meg
wrdata sweep_ac.dat v(VREF)
dc temp -40 125 1
wrdata sweep_temp.dat v(VREF)
.endc
.end
