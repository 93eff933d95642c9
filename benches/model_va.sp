model runs: the compiled Verilog-A model, EN high: VREF and IPTAT every 5 C, VREF at the supply's ends
* and at trim codes 0 and 63, ac from VDDA
* run by scripts/model_bench.py in its run folder; model_card.spice holds the fitted .model line,
* the corner's .temp and .param vdd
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
* VREF as mV above 1 V, as in benches/model_block.sp
op
set vdd0 = "$&v(VDDA)"
let vr_mv = (v(VREF) - 1)*1e3
echo "mdl op $vdd0 $&vr_mv $&i(vdda)"
foreach vs 3.0 3.6
  alter vdda dc = $vs
  op
  let vr_mv = (v(VREF) - 1)*1e3
  echo "mdl vdd $vs $&vr_mv"
end
alter vdda dc = $vdd0
* the trim code is the instance's parameter
foreach code 0 63
  alter n1 trim_code = $code
  op
  let vr_mv = (v(VREF) - 1)*1e3
  echo "mdl code $code $&vr_mv"
end
alter n1 trim_code = 32
ac dec 20 1 10meg
wrdata model_ac.dat v(VREF)
dc temp -40 85 5
* the current the pin sinks, positive
let iptat = -i(vipt)
wrdata model_temp.dat v(VREF) iptat
.endc
.end
