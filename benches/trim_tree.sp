trim tree: the core alone at the macro's operating point, INP at every trim code through the tap tree
* run by scripts/trim_bench.py in its run folder, beside the signoff header and cell netlist; the
* script sets the .param line of the core's state (from benches/trim_op.sp at code 32, same corner
* and temperature) and the temperature line of the control section
* with PG, PC and NG held where the macro holds them, the legs carry the macro's currents; the
* tree carries no dc current, so INP at a code is that code's tap in the macro
.include header.spice
.include cells.spice
* 1 TOhm from every node to ground: with the gates' sources stepping from code to code the tree's
* inner nodes start each point cut off, and without it each point fell back to a transient
* operating point (3 s each); 1 pA a volt moves INP by far less than 1 nV through the tree
.option rshunt=1e12
.param vq=2.5 ng=1.5 pg=1.4 pc=1.0 ibuf=0.8

vvq VQ 0 {vq}
vng NG 0 {ng}
vpg PG 0 {pg}
vpc PC 0 {pc}
vibuf IBUF 0 {ibuf}
ven EN_HV 0 {vq}
venb ENB_HV 0 0

* the code's gates at VQ's level, as the level shifters on VQ drive them
vcode vc 0 32
bt0 T0 0 V = {vq}*(floor((v(vc) + 0.5)/1) - 2*floor((v(vc) + 0.5)/2))
btb0 TB0 0 V = {vq} - v(T0)
bt1 T1 0 V = {vq}*(floor((v(vc) + 0.5)/2) - 2*floor((v(vc) + 0.5)/4))
btb1 TB1 0 V = {vq} - v(T1)
bt2 T2 0 V = {vq}*(floor((v(vc) + 0.5)/4) - 2*floor((v(vc) + 0.5)/8))
btb2 TB2 0 V = {vq} - v(T2)
bt3 T3 0 V = {vq}*(floor((v(vc) + 0.5)/8) - 2*floor((v(vc) + 0.5)/16))
btb3 TB3 0 V = {vq} - v(T3)
bt4 T4 0 V = {vq}*(floor((v(vc) + 0.5)/16) - 2*floor((v(vc) + 0.5)/32))
btb4 TB4 0 V = {vq} - v(T4)
bt5 T5 0 V = {vq}*(floor((v(vc) + 0.5)/32) - 2*floor((v(vc) + 0.5)/64))
btb5 TB5 0 V = {vq} - v(T5)

xcore VQ 0 EN_HV ENB_HV NG PG PC VBG IBUF INP T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5 nr_core

.save v(INP)

.control
set num_threads=1
option temp=27
dc vcode 0 63 1
* each INP as whole mV and the uV beyond them, so that echo's six digits keep 1 nV
let k = 0
while k < 64
  let mv = floor(v(INP)[k]*1e3)
  let uv = (v(INP)[k]*1e3 - mv)*1e3
  echo "trim tree $&k $&mv $&uv"
  let k = k + 1
end
.endc
.end
