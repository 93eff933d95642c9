trim codes: the macro at code 32, then VREF at each of the 64 trim codes in turn, one temperature
* run by scripts/trim_bench.py in its run folder, beside the signoff header and cell netlist; the
* script sets the temperature line of the control section and the six code lines (vtq0 to vtq5,
* each bit at VDDD's level with 10 ns edges: code 32 until 4 us, then code k from 4 us + k t_code),
* and reads the table it writes
.include header.spice
.include cells.spice
.include nr_analog.sp

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ven en_src 0 {vddd}
ren en_src EN 1k
vkick KICK 0 0
vboost BOOST 0 0

* the code's bits into the level shifters, as the sequencer drives them (code 32 here)
vtq0 TQ0 0 0
vtq1 TQ1 0 0
vtq2 TQ2 0 0
vtq3 TQ3 0 0
vtq4 TQ4 0 0
vtq5 TQ5 0 {vddd}
* IPTAT sinks its nominal from a 1.5 V source
vipt IPTAT 0 1.5

xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 VREF FB FB IPTAT nr_analog
* adc reference load, 10 pF
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(TQ0) v(TQ1) v(TQ2) v(TQ3) v(TQ4) v(TQ5)

.control
set num_threads=1
option temp=27
* the operating point that a start-up from zero reaches at code 32 (optran, as benches/tempco.sp),
* then every code in turn in one transient: a dc sweep of the code failed in its own transient
* operating point where op did not
optran 0 0 0 100n 30u 0
tran 100n 100u
set wr_singlescale
set wr_vecnames
wrdata trim_codes.dat v(VREF) v(TQ0) v(TQ1) v(TQ2) v(TQ3) v(TQ4) v(TQ5)
.endc
.end
