core point: the bandgap voltage of the drawn core (INP, the buffer's input, at trim code 32) at one temperature, EN high, KICK low
* run by scripts/tempco_bench.py in its run folder, beside the signoff header and cell netlist, once
* for each temperature of its list (the script sets the temperature line); signoff supplies
* nr_core, extracted from its layout; level shifters, start-up and buffer are schematics
.include header.spice
.include cells.spice
.include nr_analog.sp
.include nr_ls.sp
.include nr_lsq.sp
.include nr_startup.sp
.include nr_prereg.sp
.include nr_buffer.sp
.include nr_divider.sp
.include nr_ptat.sp

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ven en_src 0 {vddd}
ren en_src EN 1k
vkick KICK 0 0
vboost BOOST 0 0

* trim code 32, the untrimmed tap; IPTAT sinks from a 1.5 V source
vtq TQ0 0 0
vipt IPTAT 0 1.5
xana VDDA 0 VDDD EN KICK BOOST TQ0 TQ0 TQ0 TQ0 TQ0 VDDD VREF FB FB IPTAT nr_analog
xcload VREF 0 cap_cmim w=81.6u l=81.6u

* the extracted core's devices have no schematic names: its IBUF leg is read in the buffer's bias diode
.save v(xana.inp) @n.xana.xbuf.xmnb.nsg13_hv_nmos[ids]

.control
set num_threads=1
* as benches/tempco.sp; the line "tc point ..." is read by scripts/tempco_bench.py, INP as mV above
* 1 V (it lies near 1.04 V) and the buffer's bias leg as uA
optran 0 0 0 100n 30u 0
set tc = 27
option temp=$tc
op
let v_mv = (v(xana.inp) - 1)*1e3
let ileg_ua = abs(@n.xana.xbuf.xmnb.nsg13_hv_nmos[ids])*1e6
echo "tc point $tc $&v_mv $&ileg_ua"
.endc
.end
