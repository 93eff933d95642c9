trim op: the macro's operating point at one trim code and temperature, EN high, KICK low
* run by scripts/trim_bench.py in its run folder, beside the signoff header and cell netlist; the
* script sets the code's .param line and the temperature line of the control section
.include header.spice
.include cells.spice
.include nr_analog.sp
.param trim_code=32

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ven en_src 0 {vddd}
ren en_src EN 1k
vkick KICK 0 0
vboost BOOST 0 0

* bit n of the code at VDDD's level, into the level shifters as the sequencer drives them
vcode vc 0 {trim_code}
btq0 TQ0 0 V = {vddd}*(floor((v(vc) + 0.5)/1) - 2*floor((v(vc) + 0.5)/2))
btq1 TQ1 0 V = {vddd}*(floor((v(vc) + 0.5)/2) - 2*floor((v(vc) + 0.5)/4))
btq2 TQ2 0 V = {vddd}*(floor((v(vc) + 0.5)/4) - 2*floor((v(vc) + 0.5)/8))
btq3 TQ3 0 V = {vddd}*(floor((v(vc) + 0.5)/8) - 2*floor((v(vc) + 0.5)/16))
btq4 TQ4 0 V = {vddd}*(floor((v(vc) + 0.5)/16) - 2*floor((v(vc) + 0.5)/32))
btq5 TQ5 0 V = {vddd}*(floor((v(vc) + 0.5)/32) - 2*floor((v(vc) + 0.5)/64))
* IPTAT sinks its nominal from a 1.5 V source
vipt IPTAT 0 1.5

xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 VREF FB FB IPTAT nr_analog
* adc reference load, 10 pF
xcload VREF 0 cap_cmim w=81.6u l=81.6u

.save v(VREF) v(xana.INP) v(xana.VQ) v(xana.NG) v(xana.PG) v(xana.PC) v(xana.IBUF)

.control
set num_threads=1
option temp=27
* the operating point that a start-up from zero reaches (as benches/tempco.sp); the core's state
* is printed for benches/trim_tree.sp
optran 0 0 0 100n 30u 0
op
* each voltage as whole mV and the uV beyond them, so that echo's six digits keep 1 nV
foreach node VREF xana.INP xana.VQ xana.NG xana.PG xana.PC xana.IBUF
  let mv = floor(v($node)*1e3)
  let uv = (v($node)*1e3 - mv)*1e3
  echo "trim op $node $&mv $&uv"
end
.endc
.end
